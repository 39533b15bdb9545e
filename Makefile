CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
MODE ?= wta

# TEMP is the temperature here, but compilers and simulators such as Icarus read it as a temporary folder.
unexport TEMP

CELLS := input_mirror wta_cell bias_tree replica_stack comparator y_boost mode_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/wta_core.spice build/xschem/wta_macro.spice
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
COSIM := build/cosim/wta_decode_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim layout lvs pex picture datasheet sim psr start noise points model model-curves flow test check clean

# ARGUMENT CHECKS
ifneq ($(filter-out clean test,$(or $(MAKECMDGOALS),all)),)
  ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
    $(error PDK_ROOT '$(PDK_ROOT)' holds no sky130A kit)
  endif
endif
ifneq ($(filter sim psr start pex,$(MAKECMDGOALS)),)
  ifeq ($(filter $(CORNER),tt ss ff),)
    $(error unknown corner '$(CORNER)', use tt, ss or ff)
  endif
  ifneq ($(shell python3 -c 'import sys; sys.exit(not 1.4 <= float(sys.argv[1]) <= 1.98)' '$(VDD)' 2>/dev/null && echo ok),ok)
    $(error supply VDD=$(VDD) is outside 1.4 to 1.98 V)
  endif
  ifneq ($(shell python3 -c 'import sys; sys.exit(not -40 <= float(sys.argv[1]) <= 125)' '$(TEMP)' 2>/dev/null && echo ok),ok)
    $(error temperature TEMP=$(TEMP) is outside -40 to 125 C)
  endif
  ifeq ($(filter $(MODE),wta lta),)
    $(error unknown mode '$(MODE)', use wta or lta)
  endif
endif
ifneq ($(filter flow check,$(MAKECMDGOALS)),)
  ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
    $(error FLOW_HOME '$(FLOW_HOME)' holds no ORFS flow)
  endif
endif

# CORNER picks the sign-off corner whose process it names
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
SIM_POINT = --corner $(SIGNOFF_CORNER_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP)

# MODE picks the winner-take-all benches or their loser-take-all twins
BENCH_SUFFIX_wta :=
BENCH_SUFFIX_lta := _lta
SUFFIX = $(BENCH_SUFFIX_$(MODE))

all: netlists cosim layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no subcircuit $*" >&2; exit 1; }

# The drawn core's schematic holds its two leaf cells.
build/xschem/wta_core.spice: build/xschem/input_mirror.spice build/xschem/wta_cell.spice spice/wta_core.spice
	cat $^ > $@

# The macro's schematic holds every block below it.
MACRO_BLOCKS := wta_core bias_tree replica_stack comparator y_boost mode_buffer
build/xschem/wta_macro.spice: $(MACRO_BLOCKS:%=build/xschem/%.spice) spice/wta_macro.spice
	cat $^ > $@

cosim: $(COSIM)

# vlnggen names the library after its first .v source, so the wrapper is copied under that name.
$(COSIM): rtl/wta_decode.sv benches/wta_decode_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cp benches/wta_decode_cosim.sv build/cosim/wta_decode_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module wta_decode_cosim wta_decode_cosim.v ../../rtl/wta_decode.sv \
		> vlnggen.log 2>&1 || { tail -20 vlnggen.log >&2; exit 1; }
	@test -s $@ || { tail -20 build/cosim/vlnggen.log >&2; echo "error: Verilator built no $@" >&2; exit 1; }

# LAYOUT
PYTHON_EXE ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Every block's script writes its tiles and the kit's generated devices into build/layout, so the
# tile names carry the block's name. The scripts run one at a time.
DRAWN := wta_core comparator y_boost mode_buffer bias_tree replica_stack wta_macro

layout: $(DRAWN:%=build/layout/%.mag)

# Magic exits with 0 after an error in its script, so the log is read and an old GDS removed first.
build/layout/%.mag: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log >&2; exit 1; }
	@! grep -m1 '^Error parsing' build/layout/$*.log >&2 || exit 1
	@test -s build/layout/$*.gds || { echo "error: Magic wrote no $*.gds" >&2; exit 1; }

# The two bias blocks share their unit and bus procs.
build/layout/bias_tree.mag build/layout/replica_stack.mag: layout/bias_procs.tcl

# The macro places the blocks as their scripts left them.
build/layout/wta_macro.mag: $(filter-out build/layout/wta_macro.mag,$(DRAWN:%=build/layout/%.mag))

.NOTPARALLEL: layout

lvs: netlists layout
	@for block in $(DRAWN); do signoff run signoff/$$block.toml --only drc,lvs || exit 1; done

pex: netlists layout
	signoff extract signoff/wta_macro.toml wta_macro
	signoff sim signoff/wta.toml decision$(SUFFIX) $(SIM_POINT)

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/wta_core.gds doc/wta_core.png
	$(PYTHON_EXE) layout/picture.py build/layout/wta_macro.gds doc/wta_macro.png

# DATASHEET CURVES
datasheet: all picture model-curves points
	signoff sim signoff/wta.toml offset --corner tt -j 4
	signoff sim signoff/wta.toml loop --corner tt,ss_cold,ff_hot -j 3
	python3 doc/plots/make_plots.py

# SIMULATION
sim: all
	signoff sim signoff/wta.toml decision$(SUFFIX) $(SIM_POINT)

psr: all
	signoff sim signoff/wta.toml psr$(SUFFIX) $(SIM_POINT)

start: all
	signoff sim signoff/wta.toml start $(SIM_POINT)

# NOISE
# Input-referred noise at the winner's pin from .noise on the extracted core; not part of CI
noise: all
	signoff sim benches/noise.toml noise --corner tt,ss_cold -j 2 --out build/noise/runs
	python3 benches/noise.py build/noise/runs/spec/noise build/noise tt ss_cold

# TRANSISTOR POINTS
# The decision benches of both modes at the points of the datasheet's curves, at the three corners
points: netlists layout
	python3 benches/points.py run --out build/points

# MODEL
MODEL_RUNS := build/signoff/model_corners/spec/model_lta

# The loser-take-all bench measures both modes, so its parameter file serves the logic bench.
model: netlists layout
	signoff sim signoff/wta.toml model --corner tt
	signoff sim signoff/wta.toml model_lta --corner tt
	@grep -q '^winner_mismatches = ' build/signoff/wta.sim.model_lta/spec/model_lta/tt/command.log || { echo "error: the model bench gave no figures" >&2; exit 1; }
	{ echo "# Generated by make model (signoff sim signoff/wta.toml model_lta --corner tt, block runs of benches/model.py)"; \
	  grep -v '^#' build/signoff/wta.sim.model_lta/spec/model_lta/tt/params.txt; } > model/params_tt.txt

# Decision time against lead and level from the model, with each corner's own parameters
model-curves: netlists layout
	signoff sim signoff/wta.toml model_lta --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/model_corners
	python3 benches/model.py curves --out build/model $(foreach corner,tt ss_cold ff_hot,$(corner)=$(MODEL_RUNS)/$(corner)/params.txt)
	python3 benches/model.py curves --mode lta --out build/model $(foreach corner,tt ss_cold ff_hot,$(corner)=$(MODEL_RUNS)/$(corner)/params.txt)

# LOGIC FLOW
flow:
	signoff sim signoff/wta.toml flow

# CHECKS
test:
	python3 -m pytest -q tests

# signoff/wta.toml and the project's tests run in the background while the drawn blocks'
# configurations, a few minutes together, take the cores that its benches leave idle. Their output
# is printed after the blocks'.
check: all
	@mkdir -p build
	@signoff run signoff/wta.toml > build/signoff-wta.log 2>&1 & macro=$$!; \
	python3 -m pytest -q tests > build/test.log 2>&1 & tests=$$!; \
	status=0; \
	for config in $(filter-out signoff/wta.toml,$(CONFIGS)); do \
	    echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	wait $$tests || status=1; \
	echo "python3 -m pytest -q tests"; cat build/test.log; \
	wait $$macro || status=1; \
	echo "signoff run signoff/wta.toml"; cat build/signoff-wta.log; \
	exit $$status

clean:
	rm -rf build
