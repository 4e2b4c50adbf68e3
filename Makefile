# eurysar build

SHELL := /bin/bash
XSCHEM_RC := xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists cosim convert unit test signoff clean

all: netlists cosim

netlists: $(NETLISTS) build/xschem/eurysar_top.spice

# Netlist one schematic and make its top a real subcircuit, so that a deck can include it.
# xschem can exit 1 without a netlist when many start together, so the file itself is checked.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SCHEMATICS)
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*, see build/xschem/$*.log"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "$* uses a symbol that xschem cannot find"; rm -f $@; exit 1; }
	@sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' $@

# The testbenches include the top without its blocks, so that they take
# every block from sign-off's cells and none twice.
build/xschem/eurysar_top.spice: build/xschem/eurysar.spice
	@sed -n '1,/^\.ends/p' $< >$@

cosim: build/cosim/sar_ctrl.so

# Verilate the controller for d_cosim. vlnggen names its library after a .v
# source and finds none among .sv files, so the library is renamed here. The
# port order that its shim found must match rtl/sar_logic.spice.
build/cosim/sar_ctrl.so: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@echo "verilate sar_ctrl for d_cosim"
	@rm -rf build/cosim && mkdir -p build/cosim
	@cd build/cosim && ngspice vlnggen -- --top-module sar_ctrl_cosim ../../rtl/sar_ctrl_cosim.sv ../../rtl/sar_ctrl.sv >vlnggen.log 2>&1 || true
	@test -s build/cosim/.so || { echo "vlnggen built no library, see build/cosim/vlnggen.log"; exit 1; }
	@mv build/cosim/.so $@
	@grep -h VL_DATA build/cosim/_obj_dir/inputs.h build/cosim/_obj_dir/outputs.h | tr '\n' ' ' | \
	  grep -qx 'VL_DATA(8,inputs,3,0) VL_DATA(16,result,10,0) VL_DATA(,drive,21,0) ' || \
	  { echo "d_cosim port order changed, see build/cosim/_obj_dir/*.h"; rm -f $@; exit 1; }

# Convert the eight DC inputs at typical and print the codes. signoff sim
# exits non-zero while the model's row of this testbench has no figure, so
# the job stands or falls by the codes in the log.
convert: all
	-signoff sim signoff/eurysar.toml adc_dc --corner tt --out build/convert
	@grep '^conversion' build/convert/spec/adc_dc/tt/run.log

unit:
	tclsh tests/test_linearity.tcl

signoff: all
	signoff run signoff/eurysar.toml

# Own tests, then the whole sign-off, then what stays open
test: all unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
