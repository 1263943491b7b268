# WEIPA build. Leaf cells: xschem/CELL.sch (hand-drawn xschem sheet) -> build/spice/CELL.spice (xschem's netlist).
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all setup netlists cosim layout layout-plot test signoff check ron-plot ota-plot crossed datasheet model model-long params clean
# Tools that the machine image carries (ngspice, xschem, Verilator, Icarus, Magic, Netgen, KLayout,
# OpenROAD, signoff) are checked, not installed; Debian and PyPI packages are installed here.
TOOLS := ngspice xschem verilator iverilog signoff g++ python3 magic
APT := make g++ python3-pip
setup:
	@for t in $(TOOLS); do command -v $$t > /dev/null || { echo "setup: $$t is missing from this machine"; exit 1; }; done
	dpkg -s $(APT) > /dev/null 2>&1 || { apt-get update -q && apt-get install -y -q $(APT); }
	python3 -m pip install -q -r requirements.txt
	mkdir -p $(HOME)/.xschem

all: netlists cosim layout model

# the controller for ngspice's d_cosim: vlnggen names the library after the first .v file it is given
cosim: build/cosim/weipa_ctrl_cosim.so
build/cosim/weipa_ctrl_cosim.so: rtl/weipa_ctrl.sv rtl/weipa_ctrl_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/weipa_ctrl_cosim.sv build/cosim/weipa_ctrl_cosim.v
	cp rtl/weipa_ctrl.sv build/cosim/
	cd build/cosim && ngspice vlnggen -- -sv --top-module weipa_ctrl_cosim weipa_ctrl_cosim.v weipa_ctrl.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }

# the real-number model's run top (benches/model_run.sv) as one binary; sources in model/weipa_model.f.
# Two compile jobs at most, and no -march=native (gcc 12 miscompiles under it on some hosts).
MODEL_SOURCES := $(shell cat model/weipa_model.f)
model: build/model/weipa_model_run
build/model/weipa_model_run: model/weipa_model.f $(MODEL_SOURCES) benches/model_run.sv
	@rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module model_run -Mdir build/model/obj \
	  -f model/weipa_model.f benches/model_run.sv > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; echo "Verilator could not build the model"; exit 1; }
	@test -x build/model/obj/Vmodel_run || { echo "Verilator built no model binary"; exit 1; }
	cp build/model/obj/Vmodel_run $@

test: setup all
	python3 -m pytest -q tests

# the main job: every configuration in signoff/, whole
signoff: setup all
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1 ;; esac; done

# the first stage's layout, drawn by its Magic script from the netlists; nothing drawn is committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/weipa_stage1.gds
build/layout/weipa_stage1.gds: layout/weipa_stage1.tcl spice/weipa_stage1.spice spice/weipa_stage_a.spice $(NETLISTS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/weipa_stage1.tcl > build/layout/magic.log 2>&1 \
	  || { grep weipa_stage1.tcl build/layout/magic.log; exit 1; }
	@test -s $@ || { grep weipa_stage1.tcl build/layout/magic.log; echo "magic wrote no layout"; exit 1; }

# the layout's picture in doc/ (KLayout with the kit's layer colours)
layout-plot: layout
	klayout -zz -rd gds=build/layout/weipa_stage1.gds -rd png=doc/layout_stage1.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r tools/plot_layout.py

netlists: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/spice -N $*.spice $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# one bench at one corner while designing: make bench-adc CORNER=ss (any bench of signoff/weipa.toml)
CORNER ?= tt
bench-%: all
	signoff sim signoff/weipa.toml $* --corner $(CORNER) --out build/signoff/sim_$*_$(CORNER)

# review R1's plot: every switch's Ron at ss/1.62 V/-20 C (doc/ron_ss.png; matplotlib from PyPI)
ron-plot: all
	python3 -m pip install -q matplotlib
	signoff sim signoff/weipa.toml ron --corner ss --out build/signoff/sim_ron_ss
	python3 tools/plot_ron.py build/signoff/sim_ron_ss/spec/ron/ss doc/ron_ss.png "ss, 1.62 V, -20 C"

# one opamp's supply current and plates over two clocks (doc/ota_switching.png; matplotlib from PyPI)
ota-plot: all
	python3 -m pip install -q matplotlib
	signoff sim signoff/weipa.toml ota_tran --corner tt --out build/signoff/sim_ota_tran_tt
	python3 tools/plot_ota.py build/signoff/sim_ota_tran_tt/spec/ota_tran/tt doc/ota_switching.png "tt, 1.8 V, 27 C"

# the datasheet's tables and plots (doc/datasheet_tables.rst, doc/datasheet_*.png) from the sign-off run in
# build/signoff (make signoff first); name the run with RUN="..."; matplotlib from PyPI
datasheet:
	python3 -m pip install -q matplotlib
	python3 tools/datasheet.py build/signoff/weipa --stage1 build/signoff/weipa_stage1 $(if $(RUN),--run "$(RUN)")

# the model's long records (fine ramp, 65536-sample tone) and review R8 (model against the whole converter
# on alternating extreme codes) at slow, 1.62 V, -20 C, outside CI; results recorded in doc/model.rst
model-long: all
	signoff sim signoff/weipa.toml model_long --corner ss --out build/signoff/model_long_ss

# a coherent near-Nyquist tone on transistors at slow, 1.62 V, -20 C (the whole converter, 145 clocks), then
# its sine-fit SNDR against an ideal quantiser's and the model's, noise off and on, on the same instants;
# outside CI, results recorded in doc/tone.rst. make tone-model reruns the comparison on the saved codes.
.PHONY: tone tone-model kickback
TONE_RUN := build/signoff/tone_ss
TONE_PARAMS ?= model/params/ss_m20.params
tone: all
	signoff sim signoff/weipa.toml tone --corner ss --out $(TONE_RUN)
	$(MAKE) tone-model

tone-model: build/model/weipa_model_tone build/model/model_tone.vvp
	python3 benches/tone_compare.py $(TONE_RUN)/spec/tone/ss/codes.txt $(TONE_PARAMS) build/tone

build/model/weipa_model_tone: model/weipa_model.f $(MODEL_SOURCES) benches/model_tone.sv
	@rm -rf build/model/tone_obj && mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module model_tone -Mdir build/model/tone_obj \
	  -f model/weipa_model.f benches/model_tone.sv > build/model/tone_verilator.log 2>&1 \
	  || { cat build/model/tone_verilator.log; echo "Verilator could not build the tone top"; exit 1; }
	cp build/model/tone_obj/Vmodel_tone $@

build/model/model_tone.vvp: model/weipa_model.f $(MODEL_SOURCES) benches/model_tone.sv
	@mkdir -p build/model
	iverilog -g2012 -s model_tone -o $@ $(MODEL_SOURCES) benches/model_tone.sv

# stage 1 on its input pins at fast, 1.98 V, 85 C and at typical: charge per sample, kick at the latch and the
# absolute input range; outside CI, results recorded in doc/kickback.rst
kickback: all
	signoff sim signoff/weipa.toml kickback --corner ff --out build/signoff/kickback_ff
	signoff sim signoff/weipa.toml kickback --corner tt --out build/signoff/kickback_tt

# the model's parameter files for the sensor chip (model/params/: tt, ss at -20 C and 85 C, ff) from the
# block benches at each corner, two at a time; each file names its run. The adc and model benches hold the
# committed tt and ss files to the parameters that their own block benches produce.
params: all
	signoff sim signoff/weipa.toml model_params --corner tt --out build/signoff/params_tt & tt=$$!; \
	signoff sim signoff/weipa.toml model_params --corner ff --out build/signoff/params_ff & ff=$$!; \
	wait $$tt && wait $$ff
	signoff sim signoff/weipa.toml model_params --corner ss --at temp=-20 --out build/signoff/params_ss_m20 & cold=$$!; \
	signoff sim signoff/weipa.toml model_params --corner ss --at temp=85 --out build/signoff/params_ss_85 & hot=$$!; \
	wait $$cold && wait $$hot

# crossed corners: each block's shortest bench once at the crossings of benches/crossed.toml, outside CI
# (results recorded in doc/corners.rst, failures too)
crossed: all
	signoff sim -j $(or $(JOBS),2) benches/crossed.toml bias clkgen cmp_trip ron stb stage1 --out build/signoff/crossed

# everything CI checks: the tests, then the sign-off
check: test signoff

clean:
	rm -rf build
