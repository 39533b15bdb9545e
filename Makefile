CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

# Icarus takes TEMP from the environment as its temporary folder.
unexport TEMP

CELLS := input_mirror wta_cell bias_tree replica_stack comparator y_boost
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
COSIM := build/cosim/wta_decode.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cosim sim psr test check clean

# ARGUMENT CHECKS
ifneq ($(filter-out clean test,$(or $(MAKECMDGOALS),all)),)
  ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
    $(error PDK_ROOT '$(PDK_ROOT)' holds no sky130A kit)
  endif
endif
ifneq ($(filter sim psr,$(MAKECMDGOALS)),)
  ifeq ($(filter $(CORNER),tt ss ff),)
    $(error unknown corner '$(CORNER)', use tt, ss or ff)
  endif
  ifneq ($(shell python3 -c 'import sys; sys.exit(not 1.4 <= float(sys.argv[1]) <= 1.98)' '$(VDD)' 2>/dev/null && echo ok),ok)
    $(error supply VDD=$(VDD) is outside 1.4 to 1.98 V)
  endif
  ifneq ($(shell python3 -c 'import sys; sys.exit(not -40 <= float(sys.argv[1]) <= 125)' '$(TEMP)' 2>/dev/null && echo ok),ok)
    $(error temperature TEMP=$(TEMP) is outside -40 to 125 C)
  endif
endif

# CORNER picks the sign-off corner whose process it names
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
SIM_POINT = --corner $(SIGNOFF_CORNER_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP)

all: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no subcircuit $*" >&2; exit 1; }

cosim: $(COSIM)

$(COSIM): rtl/wta_decode.sv benches/wta_decode_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s wta_decode_cosim -o $@ $^

# SIMULATION
sim: all
	signoff sim signoff/wta.toml decision $(SIM_POINT)

psr: all
	signoff sim signoff/wta.toml psr $(SIM_POINT)

# CHECKS
test:
	python3 -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
