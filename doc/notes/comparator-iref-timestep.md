# Comparator bench: time step collapse at IREF

The comparator bench first drove IREF from a bare 0.5 uA current source. The node then had only the mirror diode's drain capacitance, and in one mismatch sample of the comparator bench at ff, 90 C, 1.08 V (sample 2) the transient stopped 13 ns after a rising clock edge with "Timestep too small, trouble with node iref".

The kick comes from the tail. While M2 is open, the tail M1 sits in triode with its drain at VTAIL. When M2 closes, that drain falls to the common source, and M1's gate capacitance pulls VBP down by about 5 mV at tt. The diode node, fed by an ideal current source, must follow VBP through the well_bias resistor between them, and with almost no capacitance of its own the step there is too stiff for the solver.

Both benches now give IREF 1 pF to VSS for the pin, and the run completes. Note that the capacitance also slows the recovery of VBP after each edge, so `i1_ua` fell by about 4 to 5% at every corner (0.521 to 0.498 uA at tt). The spread over the corners and samples stayed within -4.2% and +3.1% of tt. A larger VBP decoupling capacitor in well_bias would make `i1_ua` less sensitive to what drives the IREF pin.
