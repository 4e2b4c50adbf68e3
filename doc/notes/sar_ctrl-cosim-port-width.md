# Controller outputs wrong above bit 30 in d_cosim

The first d_cosim wrapper brought every controller output out on one 33-bit vector. In the first ngspice run of the controller against an ideal DAC (a scratch deck, tt), DVALID followed SAMPLE and the top bits were wrong.

The shim that `ngspice vlnggen` compiles tests and sets each bit with `1 << i` on an int, so bit 31 and above of a wider port are undefined. A stale library from an earlier build hid the fix for one run, because vlnggen writes its library as `.so` when no source ends in `.v`.

The wrapper now has one input vector and two output vectors (`drive`, 22 bits, and `result`, 11 bits), both narrower than 32 bits. The Makefile removes the old build, renames the library to `sar_ctrl.so`, and stops when the port order in the generated headers differs from the one that `rtl/sar_logic.spice` lists. A pattern test (constant outputs, read back bit by bit) confirmed that the node lists run from the first port's MSB to the last port's LSB.
