# falbuck build and test
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout test unit signoff clean
all: netlists
	signoff sim signoff/falbuck.toml valley_bb --corner tt

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; several may run at once under make -j
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/logic/*)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o $(@D) -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	python3 -m falbuck.netcheck $@

# Magic reports a Tcl error and carries on, so the log is searched and the last cell must exist
layout: build/layout/reg_core.gds

build/layout/reg_core.gds: layout/reg_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/reg_core.tcl < /dev/null > build/layout.log 2>&1
	@if grep -q "^Error\|Error parsing" build/layout.log || [ ! -s $@ ]; then tail -20 build/layout.log; exit 1; fi

unit:
	python3 -m unittest discover -s tests -t . -v

signoff: netlists layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf build

# Review runs, recorded in doc/design_review.rst (outside CI)
SIM := signoff sim signoff/falbuck.toml
.PHONY: review review-burst-ends review-powerup review-switch review-load review-corners review-regulation review-time-step review-crossings review-charge
review: review-burst-ends review-powerup review-switch review-load review-corners review-regulation review-time-step review-crossings review-charge

review-burst-ends: netlists
	@mkdir -p build/review
	$(SIM) burst_ends --corner tt 2>&1 | tee build/review/burst_ends.log

review-powerup: netlists
	@mkdir -p build/review
	$(SIM) powerup_latches --corner tt 2>&1 | tee build/review/powerup_latches.log

review-switch: netlists
	@mkdir -p build/review
	$(SIM) switch_block_ron --corner tt,slow_cold,fast_hot --at vdd=2.5 2>&1 | tee build/review/switch_block_ron.log

review-load: netlists
	@mkdir -p build/review
	$(SIM) valley_bb_0p5 --corner tt 2>&1 | tee build/review/valley_bb_0p5.log

# Valley at the input ends at the corners, and 2 ms of bursts at fast_hot in each mode
review-corners: netlists
	@mkdir -p build/review
	$(SIM) valley_bb_0p5 --corner slow_cold,fast_hot --out build/review/corners_0p5 2>&1 | tee build/review/valley_bb_0p5_corners.log
	$(SIM) valley_bb_1p2 --corner slow_cold --out build/review/corners_1p2 2>&1 | tee build/review/valley_bb_1p2.log

review-regulation: netlists
	@mkdir -p build/review
	$(SIM) regulation_bb --corner fast_hot --out build/review/regulation_bb 2>&1 | tee build/review/regulation_bb.log
	$(SIM) regulation_buck --corner fast_hot --out build/review/regulation_buck 2>&1 | tee build/review/regulation_buck.log

# Each block's shortest bench at the five crossings of review/crossings.toml. A failing run is a
# result of the review, so make goes on and the log keeps it.
CROSSINGS := ss_2v5_0c,ff_2v5_70c,ff_2v5_low_rc,ss_low_rc,ff_high_rc
CROSSING_BENCHES := vref_block_iq vref_block_trim fbdiv_block_ratio fbcomp_block_hyst osc_block_ontime \
	modecomp_block_trips ilim_block_limit logic_block_sequence switch_block_ron
review-crossings: $(addprefix build/review/crossings/,$(addsuffix .log,$(CROSSING_BENCHES)))
	@grep -h -E "^(row|[a-z_]+ [a-z0-9_]+:)" $^

build/review/crossings/%.log: netlists
	@mkdir -p $(@D)
	signoff sim review/crossings.toml $* --corner $(CROSSINGS) --samples 0 -j 1 --out build/review/crossings/$* > $@ 2>&1 || true

# Net charge into the output during a burst at 0.5 V in, at the three corners and every crossing,
# and the on-times that the current limit ends in a burst at 2.2 V in
review-charge: netlists layout
	@mkdir -p build/review
	signoff sim review/crossings.toml charge_0p5 --corner tt,slow_cold,fast_hot,$(CROSSINGS) --samples 0 -j 4 \
		--out build/review/charge 2>&1 | tee build/review/charge.log
	signoff sim review/crossings.toml charge_0p5_step2 --corner ss_low_rc --samples 0 -j 1 \
		--out build/review/charge_step2 2>&1 | tee build/review/charge_step2.log
	signoff sim review/crossings.toml limit_2p2 --corner tt,slow_cold,ff_high_rc --samples 0 -j 3 \
		--out build/review/limit 2>&1 | tee build/review/limit.log

# Valley benches at tt with the time step capped at 2, 20, 50 and 100 ns and uncapped (0).
# A run that fails on a latch change is a result of the comparison, so make goes on and the log keeps it.
STEP_RUNS := $(foreach mode,bb buck,$(foreach step,0 2 20 50 100,valley_$(mode)_step$(step)))
review-time-step: $(addprefix build/review/time_step/,$(addsuffix .log,$(STEP_RUNS)))
	@grep -h " tt:" $^

build/review/time_step/%.log: netlists
	@mkdir -p $(@D)
	/usr/bin/time -f "$* cpu_s = %U" -o $@.cpu signoff sim review/time_step.toml $* --corner tt --samples 0 -j 1 \
		--out build/review/time_step/$* > $@ 2>&1 || true
	@cat $@.cpu >> $@

# CPU seconds of each sign-off bench at tt, one run each, for the table in benches/README.md
BENCHES ?= iq psrr startup hyst vref valley_bb valley_buck mode_sweep start_empty logic_block_sequence \
	osc_block_timing ilim_block_trip modecomp_block_trips vref_block_dcstart vref_block_overshoot
.PHONY: cpu
cpu: $(addprefix build/cpu/,$(addsuffix .time,$(BENCHES)))
	@cat $^

build/cpu/%.time: netlists
	@mkdir -p $(@D)
	/usr/bin/time -f "$* %U %S" -o $@ $(SIM) $* --corner tt --samples 0 -j 1 --out build/cpu/$* > build/cpu/$*.log 2>&1
