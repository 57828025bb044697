# ==============================================================================
# Makefile : build, benches and sign-off of daelix-rectifier
# ==============================================================================

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    = multiplier limiter bias regulator por testif storage
NETLISTS = $(CELLS:%=build/cells/%.spice)
CONFIGS  = $(wildcard signoff/*.toml)
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  = build/layout/multiplier.gds build/layout/limiter.gds
MODELS   = multiplier limiter regulator por
OSDI     = $(MODELS:%=build/model/%.osdi)
CORNERS  = tt ss_cold ff_hot

# xschem wants a writable ~/.xschem, and parallel runs share no undo files
export HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: all netlists rtl osdi testmode layout sizing match typ corners mc crossings reader model datasheet test check clean

# signoff reads the drawn blocks' GDS, so the build draws them
all: netlists rtl osdi $(LAYOUTS)

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

osdi: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > build/model/$*.log 2>&1 || (cat build/model/$*.log; exit 1)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@ || (tail -20 build/layout/$*.log; exit 1)

doc/%_layout.png: build/layout/%.gds layout/snapshot.py
	klayout -zz -rd gds=$< -rd cell=$* -rd png=$@ -r layout/snapshot.py

layout: netlists $(LAYOUTS)
	signoff run signoff/multiplier.toml
	signoff run signoff/limiter.toml
	$(MAKE) doc/multiplier_layout.png doc/limiter_layout.png

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

N   ?= 1..5
IDC ?= 3u
VDC ?= 1.2
BENCHES = rf overdrive overstep reader efficiency testmode testload por quiescent regulation regloop limloop limstep linestep loadstep startup drain

sizing:
	$(PYTHON) -m daelix.sizing --stages $(N) --idc $(IDC) --vdc $(VDC)

# d_cosim needs the controller image, and the match reads the extracted core
match: all
	signoff extract signoff/frontend.toml multiplier limiter
	$(PYTHON) -m daelix.match

typ: all
	for bench in $(BENCHES); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

corners: all
	for corner in tt ss_cold ff_hot; do \
	    for bench in $(BENCHES); do signoff sim signoff/frontend.toml $$bench --corner $$corner || exit 1; done; \
	done

mc: all
	for bench in por regulation limloop testload; do signoff sim signoff/frontend.toml $$bench --corner tt --samples 30 || exit 1; done

# ------------------------------------------------------------------------------
# Model sweeps
# ------------------------------------------------------------------------------

# Each corner fits the model and writes build/model/sweep_CORNER.csv.
model: all
	rm -f build/model/sweep_*.csv
	signoff sim benches/sweep.toml sweep --corner $(shell echo $(CORNERS) | tr ' ' ',') \
	    -j $${JOBS:-2} --out build/model/sweep_runs
	@for corner in $(CORNERS); do test -s build/model/sweep_$$corner.csv || exit 1; done

# ------------------------------------------------------------------------------
# Crossings, run by hand outside CI
# ------------------------------------------------------------------------------

CROSSINGS       = ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_low_rc ff_high_rc
CROSS_BLOCKS    = mult_out limloop limstep regloop regulation linestep loadstep por startup testload
# The rf bench has no forced supply, so ff_hot_low would repeat ff_hot.
CROSS_WHOLE     = sf_cold sf_hot fs_cold fs_hot ss_low_rc ff_high_rc

# A failed simulation shows in its table as not measured. A run that leaves
# no table at all stops the table writer.
crossings: all
	rm -rf build/crossings
	{ for corner in $(CROSSINGS); do for bench in $(CROSS_BLOCKS); do echo $$corner $$bench; done; done; \
	  for corner in $(CROSS_WHOLE); do echo $$corner rf; done; } | \
	xargs -P $${JOBS:-2} -n 2 sh -c 'mkdir -p build/crossings/$$0; \
	    signoff sim benches/crossings.toml $$1 --corner $$0 --samples 0 -j 1 \
	        --out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1; true'
	$(PYTHON) -m daelix.crossings build/crossings --output doc/crossings.rst

# ------------------------------------------------------------------------------
# Reader's long lows, run by hand outside CI
# ------------------------------------------------------------------------------

# 90% lows of 3.3 and 13.1 us at +10 dBm at each corner, into doc/ridethrough.csv
reader: all
	$(PYTHON) -m daelix.ridethrough --jobs $${JOBS:-2}

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

SIGNOFF_RUN = build/signoff/frontend
SWEEPS      = $(CORNERS:%=build/model/sweep_%.csv)

# The datasheet reads the last full run and makes one only where none exists.
# A run whose verdict is FAIL still leaves its figures, and the datasheet
# shows the missed rows.
$(SIGNOFF_RUN)/spec/values.csv: | all
	signoff run signoff/frontend.toml -j $${JOBS:-4} || test -s $@

# the model's sweeps, made once where none exist
$(SWEEPS) &:
	$(MAKE) model

datasheet: $(SIGNOFF_RUN)/spec/values.csv $(SWEEPS)
	$(PYTHON) -m daelix.datasheet signoff/frontend.toml --run $(SIGNOFF_RUN) --sweeps build/model \
	    --output doc/datasheet.md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $${JOBS:-4} | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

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

# vvp exits 0 whatever the bench finds, so its figures are checked here
testmode: build/rtl/testmode_tb.vvp
	vvp -n $< | tee build/rtl/testmode_tb.log
	grep -q '^failures = 0$$' build/rtl/testmode_tb.log
	grep -q '^x_outputs = 0$$' build/rtl/testmode_tb.log
	sh flow/run.sh
