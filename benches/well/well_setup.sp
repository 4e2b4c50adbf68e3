* well testbench setup

.control
set num_threads=1

* shunt every node with 1 TOhm, which draws at most 1 pA and keeps no node floating
option rshunt=1e12
set irefnom = 0.5e-6

* read the supply with EN low, then hold EN high for the DC work
echo "well: operating point with EN low"
op
let vddval = v(vdda)
set vddv = "$&vddval"
let nwoff = v(nwell)
echo "well: EN low, NWELL at $&nwoff V, VDDA at $vddv V"
alter @ven[dc] = $vddv
alter @ven[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]
.endc
