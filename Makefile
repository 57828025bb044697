# ==============================================================================
# Makefile : build, benches and sign-off of daelix-rectifier
# ==============================================================================

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    = multiplier limiter bias regulator por testif
NETLISTS = $(CELLS:%=build/cells/%.spice)
CONFIGS  = $(wildcard signoff/*.toml)

# xschem wants a writable ~/.xschem, and parallel runs share no undo files
export HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: all netlists rtl sizing match typ corners mc test check clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/testmode.vvp build/rtl/testmode_tb.vvp

# the co-simulation image runs the controller inside its d_cosim wrapper
build/rtl/testmode.vvp: tb/testmode_cosim.sv rtl/testmode.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/testmode_tb.vvp: tb/testmode_tb.sv rtl/testmode.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
