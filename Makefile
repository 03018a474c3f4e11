TCLSH ?= tclsh
YOSYS ?= yosys

library := build/rtl/bleska_sequencer_cosim.so
netlist := build/synth/bleska_sequencer.spice

.PHONY: all rtl synth sim test sequencer clean

all: rtl synth

rtl: $(library)

synth: $(netlist)

$(library): rtl/bleska_sequencer.sv rtl/bleska_sequencer_cosim.sv scripts/build_sequencer.tcl
	$(TCLSH) scripts/build_sequencer.tcl

$(netlist): rtl/bleska_sequencer.sv scripts/synth_sequencer.tcl scripts/cell_netlist.tcl
	mkdir -p build
	$(YOSYS) -q -l build/synth.log -c scripts/synth_sequencer.tcl

sim: $(library)
	$(TCLSH) scripts/main.tcl

sequencer: $(library) $(netlist)
	$(TCLSH) scripts/simulate.tcl tests/cases/sequencer_cosim.sp tt
	grep '=' build/sim/sequencer_cosim_tt/run.log
	$(TCLSH) scripts/simulate.tcl tests/cases/sequencer_netlist.sp fast_hot
	grep '=' build/sim/sequencer_netlist_fast_hot/run.log

test:
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
