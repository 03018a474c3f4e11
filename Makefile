TCLSH ?= tclsh
YOSYS ?= yosys
MAGIC ?= magic
PYTHON_EXE ?= python3
RUN_FOLDER ?= build/signoff/bleska
OUT_FOLDER ?= doc

library := build/rtl/bleska_sequencer_cosim.so
netlist := build/synth/bleska_sequencer.spice
routed := build/flow/bleska_sequencer.spice
model := build/model/bleska_model_tb
magicrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
holdamp_gds := build/layout/bleska_holdamp.gds
holdamp_spice := build/layout/bleska_holdamp.spice

.PHONY: all setup rtl synth flow model model-defaults sim test sequencer layout rules plots datasheet clean

all: rtl synth layout flow model

rtl: $(library)

synth: $(netlist)

$(library): rtl/bleska_sequencer.sv rtl/bleska_sequencer_cosim.sv scripts/build_sequencer.tcl
	$(TCLSH) scripts/build_sequencer.tcl

$(netlist): rtl/bleska_sequencer.sv scripts/synth_sequencer.tcl scripts/cell_netlist.tcl
	mkdir -p build
	$(YOSYS) -q -l build/synth.log -c scripts/synth_sequencer.tcl

flow: $(routed)

model: $(model)

$(model): model/bleska_model.sv benches/model/bleska_model_tb.sv rtl/bleska_sequencer.sv scripts/build_model.tcl
	$(TCLSH) scripts/build_model.tcl

# the model's defaults from a model bench run at tt on the extracted core
model-defaults: $(library) $(model) $(holdamp_gds) $(holdamp_spice)
	rm -rf build/model_defaults
	signoff sim signoff/bleska.toml model --corner tt -j 1 --out build/model_defaults
	$(TCLSH) scripts/model_defaults.tcl build/model_defaults/spec/model/tt/command.log

$(routed): rtl/bleska_sequencer.sv $(wildcard flow/*) scripts/cell_netlist.tcl
	$(TCLSH) flow/run.tcl

layout: $(holdamp_gds) $(holdamp_spice) doc/layout_holdamp.png

$(holdamp_gds): layout/bleska_holdamp.tcl
	rm -f $@
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(magicrc) layout/bleska_holdamp.tcl </dev/null >build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	grep '^bleska_holdamp:' build/layout/magic.log

$(holdamp_spice): $(holdamp_gds) scripts/extract_holdamp.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(magicrc) scripts/extract_holdamp.tcl </dev/null >build/layout/extract.log 2>&1 \
		|| { tail -20 build/layout/extract.log; exit 1; }
	grep '^extracted' build/layout/extract.log

rules: $(holdamp_gds)
	$(PYTHON_EXE) scripts/layout_rules.py $(holdamp_gds) bleska_holdamp >build/layout/rules.txt
	cat build/layout/rules.txt
	@grep -qx 'lub_violations = 0' build/layout/rules.txt && grep -qx 'wide_spacing_violations = 0' build/layout/rules.txt \
		|| { echo "layout_rules: violations in the drawn core"; exit 1; }

doc/layout_holdamp.png: $(holdamp_gds) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(holdamp_gds) bleska_holdamp $@ 600

setup:
	scripts/setup.sh

sim: setup
	$(MAKE) --no-print-directory rtl
	$(TCLSH) scripts/main.tcl

sequencer: $(library) $(netlist)
	$(TCLSH) scripts/simulate.tcl tests/cases/sequencer_cosim.sp tt
	grep '=' build/sim/sequencer_cosim_tt/run.log
	$(TCLSH) scripts/simulate.tcl tests/cases/sequencer_netlist.sp fast_hot
	grep '=' build/sim/sequencer_netlist_fast_hot/run.log

test:
	$(TCLSH) tests/run.tcl

plots:
	$(TCLSH) scripts/plots.tcl $(RUN_FOLDER) $(OUT_FOLDER)

datasheet: plots

clean:
	rm -rf build
