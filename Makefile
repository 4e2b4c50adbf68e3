# eurysar build

SHELL := /bin/bash
XSCHEM_RC := xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/eurysar.toml
BENCH ?= comparator
CORNER ?= tt

.PHONY: all netlists cosim gds plots schematic_images tables convert sim flow spread dc_mismatch supply_sweep crossings sine unit test signoff clean

all: netlists cosim gds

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

gds: build/gds/comparator_core.gds build/gds/dac.gds build/gds/sampler.gds build/gds/test_mux.gds

# Draw one block with its script. Magic's exit code says nothing about the script, so the GDS is checked.
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@echo "draw $*"
	@mkdir -p build/gds build/layout
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null >build/layout/$*.log 2>&1 || true
	@test -s $@ || { echo "Magic wrote no GDS, see build/layout/$*.log"; exit 1; }

# Datasheet pictures, outside CI. Each plot reads the run folder named here,
# and the runs that only the plots need are made when their folder is missing.
TRANSFER_RUN ?= build/signoff/eurysar
WELL_RUN ?= build/plots/well_settle
COMPARATOR_RUN ?= build/plots/comparator
SPECTRUM_RUN ?= build/plots/adc_model

plots: doc/plots/layout.png doc/plots/layout_dac.png doc/plots/layout_sampler.png doc/plots/layout_test_mux.png doc/plots/transfer.png doc/plots/well_start.png doc/plots/comparator_current.png doc/plots/spectrum.png

doc/plots/layout.png: build/gds/comparator_core.gds doc/plots/layout.tcl
	tclsh doc/plots/layout.tcl comparator_core doc/plots/layout.png

doc/plots/layout_dac.png: build/gds/dac.gds doc/plots/layout.tcl
	tclsh doc/plots/layout.tcl dac doc/plots/layout_dac.png 560x560

doc/plots/layout_sampler.png: build/gds/sampler.gds doc/plots/layout.tcl
	tclsh doc/plots/layout.tcl sampler doc/plots/layout_sampler.png 560x600

doc/plots/layout_test_mux.png: build/gds/test_mux.gds doc/plots/layout.tcl
	tclsh doc/plots/layout.tcl test_mux doc/plots/layout_test_mux.png 640x410

doc/plots/transfer.png: $(TRANSFER_RUN)/spec/adc_dc/tt/run.log doc/plots/transfer.tcl
	tclsh doc/plots/transfer.tcl $(TRANSFER_RUN)

doc/plots/well_start.png: $(WELL_RUN)/spec/values.csv doc/plots/well_start.tcl
	tclsh doc/plots/well_start.tcl $(WELL_RUN)

doc/plots/comparator_current.png: $(COMPARATOR_RUN)/spec/values.csv doc/plots/comparator_current.tcl
	tclsh doc/plots/comparator_current.tcl $(COMPARATOR_RUN)

doc/plots/spectrum.png: $(SPECTRUM_RUN)/spec/values.csv doc/plots/spectrum.tcl benches/converter/spectrum.tcl
	tclsh doc/plots/spectrum.tcl $(SPECTRUM_RUN)

# Model at tt, matched devices, about 20 CPU-seconds
build/plots/adc_model/spec/values.csv:
	$(MAKE) all
	signoff sim -j 2 $(CONFIG) adc_model --corner tt --samples 0 --out build/plots/adc_model

# Start-up of the well at every corner, about 2 CPU-minutes a corner
build/plots/well_settle/spec/values.csv:
	$(MAKE) all
	signoff sim -j 2 $(CONFIG) well_settle --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/well_settle

# Comparator with and without the loop, matched and five samples, about 8 CPU-minutes
build/plots/comparator/spec/values.csv:
	$(MAKE) all
	signoff sim -j 2 $(CONFIG) comparator --corner tt,ss_cold,ff_hot --samples 5 --at loop=0,1 --out build/plots/comparator

# Rewrite the tables of the datasheet and the README from the figures of the sign-off runs
TABLES_RUN ?= build/signoff/eurysar
TABLES_CORE_RUN ?= build/signoff/eurysar_core
TABLES_DAC_RUN ?= build/signoff/eurysar_dac
TABLES_SAMPLER_RUN ?= build/signoff/eurysar_sampler
TABLES_MUX_RUN ?= build/signoff/eurysar_test_mux

tables:
	tclsh doc/tables.tcl -run main $(CONFIG) $(TABLES_RUN) -run core signoff/eurysar_core.toml $(TABLES_CORE_RUN) -run dac signoff/eurysar_dac.toml $(TABLES_DAC_RUN) -run sampler signoff/eurysar_sampler.toml $(TABLES_SAMPLER_RUN) -run mux signoff/eurysar_test_mux.toml $(TABLES_MUX_RUN) README.md doc/datasheet.md

# Schematic pictures, outside CI. They need rsvg-convert (librsvg2-bin) and ImageMagick.
schematic_images:
	tclsh doc/schematics/schematics.tcl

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
# exits non-zero while a row of this testbench is missed, so the job stands
# or falls by the codes in the log.
convert: all
	@echo "convert: whole converter on transistors at tt, 162.5 us from power-up, eight conversions, then the model"
	@echo "convert: this takes about 6 minutes on one core; the log is build/convert/spec/adc_dc/tt/run.log"
	-@signoff sim $(CONFIG) adc_dc --corner tt --samples 0 --out build/convert >build/convert.log 2>&1
	@grep '^conversion' build/convert/spec/adc_dc/tt/run.log || { echo "convert: no codes, see build/convert.log"; exit 1; }

# Run one testbench at one corner while designing, for example
# make sim BENCH=comparator CORNER=ss_cold
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)/$(CORNER)

# Take the controller through the stock flow and time it, while designing.
# Every product and report stays in build/flow.
flow:
	tclsh benches/controller/sar_flow.tcl

# Convert the eight DC inputs with three mismatch samples at the extremes, outside CI
dc_mismatch: all
	signoff sim $(CONFIG) adc_dc --corner ss_cold,ff_hot --samples 3 --out build/dc_mismatch

# Comparator current and offset over 30 mismatch samples at each corner, outside CI
spread: all
	signoff sim $(CONFIG) comparator --corner tt,ss_cold,ff_hot --samples 30 --out build/spread/current
	THRESHOLD_SEARCHES=8 signoff sim $(CONFIG) adc_model --corner tt,ss_cold,ff_hot --samples 30 --out build/spread/offset
	tclsh benches/comparator/spread.tcl build/spread/current build/spread/offset doc/spread.md

# Lowest supply that holds the comparator current at ss_cold, with and without the well loop, outside CI
supply_sweep: all
	tclsh benches/comparator/supply_sweep.tcl $(CONFIG)

# Run each block's shortest testbench at the crossings of the ranges, outside CI.
# The log of every run stays in build/crossings, failures too.
crossings: all
	tclsh benches/converter/crossings.tcl

# Coherent sine on transistors and through the model at every corner, outside CI.
# Each corner's transistor record takes about 60 CPU-minutes; two corners run at once.
# SINE_CORNERS can name fewer, for example make sine SINE_CORNERS=tt
SINE_CORNERS ?= tt ss_cold ff_hot

sine: all
	tclsh benches/converter/sine.tcl -j 2 $(SINE_CORNERS)

# Own tests of the scripts that compute figures
unit:
	@status=0; for test in tests/test_*.tcl; do echo "== $$test"; tclsh $$test || status=1; done; exit $$status

# Run every configuration and print each run's CPU time, because CI holds it to a budget
signoff: all
	@status=0; for config in $(CONFIG) signoff/eurysar_core.toml signoff/eurysar_dac.toml signoff/eurysar_sampler.toml signoff/eurysar_test_mux.toml; do \
	  /usr/bin/time -f "signoff run $$config: %U s user, %S s system, %e s elapsed" signoff run $$config || status=1; \
	done; exit $$status

# Own tests, then the whole sign-off, then what stays open
test: all unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
