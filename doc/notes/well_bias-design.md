# Well bias: first cut

The well bias holds the replica's common-source node VS at VHT = VDDA - h by moving NWELL, the shared n-well of the comparator's PMOS devices. It contains the tail mirror diode, a replica of the comparator's pair and tail at one eighth, a five-transistor OTA that drives NWELL, a reference that turns VREF into a current, a clamp that stops NWELL at VCL = VDDA - (4/9)·VREF, and the VCM divider. The comparator_core cell joins it to the comparator through VBP and NWELL and brings each loop's amplifier output and driven node out as separate ports. TEST_SEL also reaches the well bias, which more than triples the OTA's tail while the test pin is selected.

## Blocks and sizes

| Block | Devices | Sizes and reasons |
|---|---|---|
| Tail mirror | MD, CBP | 4/2 um, the comparator tail's own size for a 1:1 mirror. CBP 40 x 40 um (about 2.4 pF) from VBP to VDDA, so that the IREF pin's capacitance barely moves the tail current (see well_bias-iref-pin.md) |
| Replica | MRT, MRS, MR1, MR2 | Tail 0.5/2 um, switch 0.25/0.13 um, pair halves 0.25/1 um, each one eighth of the comparator's device. Gates at VCM, drains at VSS, wells on NWELL |
| NMOS bias | MPL, MNB | 0.6/2 um PMOS in NWELL (about 90 nA), into a 1/4 um NMOS unit that every NMOS tail copies |
| Well OTA | MOT, MO1 to MO4 | Tail of 9 units (about 1.0 uA at tt). Inputs 8/1 um in two fingers, so that the pair stays in weak inversion with the test tail and its offset stays small. Load 40/1 um diode and 80/1 um output, so that the output sources twice the diode current and holds the railed well against the test load |
| Test tail | MOTX, MTS, MB2X, MTS2, MPU1, MSH2, MSP, MSN, MRC, MRD, CTS, MWC, MWN, MWI1, MWI2, MSP2, MSN2, MFP | MOTX, 18 units in six 3 um fingers, joins MOT through the switch MTS (2/0.13 um) while TEST_SEL is high, so that the tail (2.3 uA more at tt, since wide fingers carry more a um) and the OTA's transconductance grow with the well's capacitance and the loop keeps its unity-gain frequency with the pin's 20 pF. MB2X 1.5/4 um, three times MB2, joins the boost's sink through its own switch MTS2 (0.5/0.13 um) on the same gate, because the test load raises MO1's share of the tail. A switch shared with MOTX would pass current from OT through MOTX and MB2X into BY while the pin is idle. While the pin is idle MPU1 (0.3/0.13 um PMOS, gate on TEST_SEL) holds TSW at VDDA, which keeps MOTX off, and MSH2 (0.3/0.13 um NMOS, gate on SELB) ties TSW2 to BY, so that MB2X has no voltage across it, since a floating node there stopped the whole converter's transient. TSW2 held at VDDA instead would let MB2X pass 25 nA into BY at ss_cold. MTS's gate TG ramps up while the tails run: MRC 0.15/12 um from VBP charges CTS (18 x 18 um, about 0.5 pF) by a few nA, so that the test tail comes in over tens of us, 22 to 44 us after TEST_SEL rises at ff_hot and 0.15 to 0.22 ms after at ss_cold (well_select-start.md), slowly enough for the clamp to follow where it holds the well. While the tails are off or just starting, TG is charged at once: MWC (0.15/2 um on VBP, body at VDDA) pulls TOFF up against MWN, one tail unit (1/4 um) on NB, which takes TOFF down once the tails carry about a fifth of their current, 0.9 to 1.7 us after EN. While TOFF is high its inverter MWI1 and MWI2 opens MFP (0.3/0.5 um, long so that it leaks little into TG once shut), which joins TG to SEL, TEST_SEL buffered by MSP2 and MSN2, so that a pin raised before or with EN brings the test tail in with MOT. MWC's current, about 20 nA, flows through MWN while EN is high. The inverter MSP and MSN gives SELB, and MRD resets TG at once when TEST_SEL falls (see well_select-settling.md and well_select-start.md) |
| Rail boost | MB1 to MB7 | MB1 5/1 um copies an eighth of MO1's current into MB2, half an NMOS unit, so that the excess flows only while MO1 carries more of the tail than where the well regulates. MB3 and MB4 0.15/16 um rectify and mirror it into MB5 1.25/1 um, and MB6 120/1 um, 96 times MB5, adds it as pull-up on WELL_DRIVE. MB7 0.3/8 um from VBP (about 10 nA) keeps MB5 off while the rectifier only leaks, and while MB1's copy exceeds MB2 by a few nA where the well regulates, as at ss, 1.32 V, -40 C. The boost holds a railed well within a few mV of VDDA where the OTA is only partly steered (see well_loop-high-supply-rail.md) and is off wherever the well regulates |
| Well capacitor | CNW | 70 x 70 um cap_cmim (about 7.5 pF) from NWELL to VDDA, the dominant pole and the store for the comparator's charge steps |
| Reference | MA1 to MA4, MAT, MF, CREF | NMOS pair 4/4 um, PMOS loads 2/8 um, tail of three units, so that the reference is up within 5 us of enable (see well_loop-reference-startup.md). MF 2/2 um forces VCM across R1. CREF 25 x 25 um sets the loop's dominant pole |
| Resistors | RA, RB, RV | rhigh, 0.5 um wide. R1 is 18 units of 42 um (about 2.25 MOhm, 0.2 uA at VREF = 0.9 V). The VDDA string puts VHT at 15.5 units and VCL at 16 units. The VCM divider has four 190 um units a half |
| Clamp | MC1 to MC4, MCT, MCP, CCC | NMOS pair 4/4 um, PMOS loads 2/8 um, tail of one unit. MCP 2/0.5 um sources the OTA's full sink current. CCC 50 x 50 um is the Miller capacitor to NWELL, in series with RZ (one R1 unit) for the margin with the test pin selected (see clamp-test-pin-margin.md) |

The VHT tap sits at h = (15.5/18)·VCM = 0.3875 V at VREF = 0.9 V. With the OTA's 2:1 output mirror its systematic offset (about 23 mV) adds to it, and the well then sits at VDDA - 0.26 V at tt and VREF = 0.9 V. The VDDA string lies over an n-well at VDDA and R1 over the substrate, so that both see the same few hundred mV from their bodies.

## Enable

EN low turns off the replica (MRS), the NMOS bias leg (MPLS and MNBO), the reference (MAO pulls REF_DRIVE to VSS), the clamp (MCO pulls CLAMP_DRIVE to VDDA) and the VCM divider (MVS), and MNWU parks NWELL at VDDA. The mirror diode keeps carrying IREF, because the pin's current is set outside. At enable, VHT and VCL start at VDDA, so the OTA, the rail boost and the clamp all pull NWELL up until the reference has current, and the OTA can pull the well down only after the reference is up. With EN low the OTA tail is off, so MB1 and the boost carry no current. With EN low NB is at VSS, so TOFF is high and a selected pin holds TG at VDDA through MFP; the test tail therefore starts with MOT at enable, however late TEST_SEL rose before EN.

## Loops

| Loop | Port pair | Opened in well_loop | Margin at tt, pin idle / selected |
|---|---|---|---|
| Well OTA | WELL_DRIVE, NWELL | a quarter, a half and three quarters of the way from VDDA to VCL, pin idle and selected | 109 to 120 / 105 to 118 deg |
| Reference | REF_DRIVE, REF_GATE | at VREF = 0.9 V | 79 deg (the pin is not in this loop) |
| Clamp | CLAMP_DRIVE, CLAMP_GATE | with the well at the clamp, pin idle and selected | 69 / 81 deg |

The margins come from `well_loop` at tt in the CI run at commit 46b044d, on the extracted core and mux. The well loop's low-frequency gain is only about 10 dB, because NWELL moves VS with a body-effect gain of about 0.2. The loop therefore leaves a few mV between the OTA's inputs, which shifts the regulating point and does nothing to the rails.

## Power at tt

The currents below are drain currents at the half point, from well_devices on the schematic (`tclsh benches/well/well_devices.tcl tt`).

| Leg | Current |
|---|---|
| Mirror diode (IREF) | 504 nA |
| Replica | 76 nA |
| NMOS bias leg | 91 nA |
| Well OTA | 983 nA |
| Reference amplifier | 278 nA |
| Reference current | 181 nA |
| Clamp amplifier | 117 nA |
| Rail boost (MB1) | 44 nA |
| Total from VDDA | 2.27 uA, 2.7 uW |
