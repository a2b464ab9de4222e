# berthquad: netlists from the xschem leaves, the main job, tests and sign-off.
# `make` netlists the leaves and runs the whole macro at typical (benches/main.sp).
# `make test` builds everything from source, runs pytest, then `signoff run` on each
# configuration in signoff/, then prints signoff/pending.

SHELL    := bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := xcore varactor capbank headsrc buffer detector bankdrv
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl build main test pytest signoff pending clean layout layout-png extracted mismatch mismatch-fingers mismatch-groups crossings wells tuning datasheet isf-check

all: main

netlists: $(NETLISTS)

# wake_seq for ngspice's d_cosim (Icarus, simulation="ivlng"), loaded by benches/wake.sp.
rtl: build/wake_seq.vvp
build/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build: netlists rtl layout extracted

# The drawn core: Magic draws it from layout/qvco_core.tcl (device sizes are the script's constants),
# layout/fixgds.py adds the EXTBlock and nSD that Magic leaves off poly resistors. LVS compares it
# with spice/qvco_core.spice over its four leaves, their estimated wire loads (cparasitic) left out.
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := xcore varactor capbank headsrc
layout: build/layout/qvco_core.gds build/layout/qvco_core.spice
build/layout/qvco_core.gds: layout/qvco_core.tcl layout/fixgds.py
	@mkdir -p $(@D) && rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/qvco_core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^qvco_core: bbox' $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }
	klayout -zz -rd gds=$@ -r layout/fixgds.py
# doc/qvco_core_layout.png, committed: a picture of the drawn core
layout-png: build/layout/qvco_core.gds
	klayout -zz -rd gds=$< -rd png=doc/qvco_core_layout.png -rd px=700 -r layout/snap.py
build/layout/qvco_core.spice: spice/qvco_core.spice $(DRAWN:%=build/xschem/%.spice) | build/layout/qvco_core.gds
	{ cat spice/qvco_core.spice; for c in $(DRAWN); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/ cparasitic /d' build/xschem/$$c.spice; done; } > $@

# The extracted core that the macro's benches simulate: signoff's extraction of the drawn core, its
# gate fingers grouped back into the schematic's instances (layout/merge_fingers.py). It carries no
# well junction: Magic extracts none, and signoff refuses the kit's ddnwpsub in a cell netlist
# (signoff/pending, RV-5; `make wells` is the design run that stands in).
extracted: build/extracted/qvco_core.merged.spice
build/extracted/qvco_core.merged.spice: layout/merge_fingers.py build/layout/qvco_core.gds build/layout/qvco_core.spice
	@mkdir -p $(@D)
	signoff extract signoff/qvco_core.toml qvco_core > $(@D)/extract.log 2>&1 || { tail -20 $(@D)/extract.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/qvco_core.spice build/layout/qvco_core.spice qvco_core > $@.tmp
	mv $@.tmp $@

# Design run for the wells' junction to substrate (outside CI; signoff refuses ddnwpsub in a cell
# netlist): signoff's quad deck at typ, Vtune 0.6 V, no mismatch, rerun by plain ngspice with the kit's
# ddnwpsub on the four pair wells at 0.5, 1 and 2 times their drawn area (layout/well_junctions.py).
WELL_SCALES := 0.5 1 2
wells: build
	rm -rf build/sweeps/wells && mkdir -p build/sweeps/wells
	signoff sim signoff/berthquad.toml quad --corner typ --samples 0 --at vtune=0.6 --out build/sweeps/wells/base > build/sweeps/wells/base.log 2>&1
	set -e; base=$$(dirname $$(find build/sweeps/wells/base -name run.sp | head -1)); \
	for x in $(WELL_SCALES); do d=build/sweeps/wells/x$$x; mkdir -p $$d; cp $$base/run.sp $$d/; \
	  cp $$(find build/sweeps/wells/base -name .spiceinit | head -1) $$d/; \
	  python3 layout/well_junctions.py build/layout/qvco_core.gds $$base/cells.spice $$x > $$d/cells.spice; done
	for x in $(WELL_SCALES); do (cd build/sweeps/wells/x$$x && ngspice -b run.sp > run.log 2>&1; \
	  python3 $(CURDIR)/benches/measure.py quad . > post.log 2>&1) & done; wait
	for x in $(WELL_SCALES); do grep -q '^q_lag_deg' build/sweeps/wells/x$$x/post.log || { echo "wells: run x$$x gave no lag"; exit 1; }; done
	for x in $(WELL_SCALES); do echo "well junction x$$x:"; grep -h "=" build/sweeps/wells/x$$x/post.log; \
	  grep -h "^i_dd_ma\|^well_fwd_v" build/sweeps/wells/x$$x/run.log; done | tee build/sweeps/wells/wells.txt

# xschem needs $HOME/.xschem (CI runs with an empty HOME); undo in memory lets many start at once.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* is incomplete"; cat $(@D)/$*.log; exit 1; }

# The main job: the whole macro at typical, band code 4, Vtune 0.6 V, started in the Q-leading
# sequence: prints frequency, quadrature lag, swings and supply current.
main: build
	signoff sim signoff/berthquad.toml quad --corner typ --at vtune=0.6 --samples 0

pytest:
	python3 -m pytest -q tests

# The configurations run side by side, each in its own build/signoff/NAME, so that the cores stay busy
# through the tail of the longer one; their logs print in order once both have ended.
signoff: build
	@mkdir -p build/runs; pids=; \
	for c in $(CONFIGS); do signoff run $$c > build/runs/$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for p in $$pids; do wait $$p || status=1; done; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/runs/$$(basename $$c .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: build pytest signoff pending

# Design sweeps outside CI, recorded in doc/.
# mismatch: 100 seeds at typ and at slow, lag at the tanks and the outputs seed by seed.
# The table is written whether or not the sweep's row holds; the target then ends with signoff's status.
mismatch: build
	status=0; signoff sim signoff/sweeps/mismatch.toml mismatch --out build/sweeps/mismatch || status=$$?; \
	{ echo 'Generated by `make mismatch` (benches/sweep_table.py on the runs of signoff/sweeps/mismatch.toml, extracted core).'; echo; \
	  python3 benches/sweep_table.py mismatch build/sweeps/mismatch; } > build/sweeps/mismatch.md && \
	cp build/sweeps/mismatch.md doc/mismatch.md && exit $$status

# mismatch-fingers: the same sweep at typ on the extracted core with one instance a drawn finger
# (one mismatch draw a finger, as drawn), FINGER_SEEDS seeds: the check on the grouped netlist that CI
# signs (RC-2). About three times a grouped run's time.
FINGER_SEEDS ?= 10
build/extracted/qvco_core.fingers.spice: layout/merge_fingers.py build/extracted/qvco_core.merged.spice
	python3 layout/merge_fingers.py --per-finger build/extracted/qvco_core.spice build/layout/qvco_core.spice qvco_core > $@.tmp
	mv $@.tmp $@
mismatch-fingers: build build/extracted/qvco_core.fingers.spice
	status=0; signoff sim signoff/sweeps/mismatch.toml mismatch -D grouping=fingers --corner typ --samples $(FINGER_SEEDS) \
	  --out build/sweeps/mismatch_fingers || status=$$?; \
	{ echo 'Generated by `make mismatch-fingers` (benches/sweep_table.py on the runs of signoff/sweeps/mismatch.toml, extracted core, one instance a drawn finger).'; echo; \
	  python3 benches/sweep_table.py fingers build/sweeps/mismatch_fingers; } > build/sweeps/mismatch_fingers.md && \
	cp build/sweeps/mismatch_fingers.md doc/mismatch_fingers.md && exit $$status

# mismatch-groups: 20 seeds at typ (seeds 10000001 to 10000020, not the rows' seeds), then each group of
# devices alone with mismatch on and mm_ok=0 on every other instance (benches/mm_groups.py): the spread
# by group, recorded in doc/mismatch_groups.md.
GROUP_SEEDS ?= 20
MM_GROUPS   := mim,head,pairs,var_thin,var_thick,bank,buffers
mismatch-groups: build
	signoff sim signoff/sweeps/mismatch.toml mismatch --corner typ --samples $(GROUP_SEEDS) --seed 1000 \
	  --out build/sweeps/mismatch_groups/all || true  # the sweep row may miss; the next step reads every seed
	python3 benches/mm_groups.py run build/sweeps/mismatch_groups/all build/sweeps/mismatch_groups $(MM_GROUPS) --jobs 3
	python3 benches/mm_groups.py table build/sweeps/mismatch_groups/all build/sweeps/mismatch_groups | tee build/sweeps/mismatch_groups.md

# crossings: each block's shortest bench at the four crossings of the specification's ranges.
crossings: build
	signoff sim signoff/sweeps/crossings.toml band buf_loop idle --corner ss_hot,ff_cold,tt_pbcs,tt_pwcs --out build/sweeps/crossings
	{ echo 'Generated by `make crossings` (benches/sweep_table.py on the runs of signoff/sweeps/crossings.toml, extracted core).'; echo; \
	  python3 benches/sweep_table.py crossings build/sweeps/crossings; } > build/sweeps/crossings.md
	cp build/sweeps/crossings.md doc/crossings.md

# tuning: the whole macro at typ, every band code, Vtune 0.2 to 1.0 V in 0.2 V steps, one run a code;
# frequency and Kvco between neighbouring points. signoff runs TUNING_JOBS points at once.
TUNING_JOBS ?= 3
TUNING_OUT  ?= build/sweeps/tuning
tuning: build
	signoff sim signoff/sweeps/tuning.toml tuning --corner typ --samples 0 --at code=0,1,2,3,4,5,6,7 -j $(TUNING_JOBS) --out $(TUNING_OUT)
	{ echo 'Generated by `make tuning` (benches/sweep_table.py on the runs of signoff/sweeps/tuning.toml in $(TUNING_OUT), extracted core).'; echo; \
	  python3 benches/sweep_table.py tuning $(TUNING_OUT); } > $(TUNING_OUT).md
	cp $(TUNING_OUT).md doc/tuning.md

# datasheet: the curves (doc/*.png) and the ripple spur (doc/ripple.md) from signoff's runs and the
# design sweeps; every curve with its inputs is drawn, then a missing or garbled input fails, named.
# RUNS: folders of `signoff run` or `signoff sim` (spec/values.csv and each bench's run folders).
RUNS     ?= build/signoff/berthquad
MISMATCH ?= doc/mismatch.md
CORNERS  ?= typ slow fast
datasheet:
	python3 doc/curves.py $(RUNS:%=--runs %) --tuning $(TUNING_OUT) --mismatch $(MISMATCH) $(CORNERS:%=--corner %) --out doc

# ISF check, outside CI: the model bench at typ (signoff sim), then 10 fC into tank I at 16 phases of
# the steady cycle, each phase shift read after settling against the model's ISF (build/isf_check,
# doc/model_isf.png); the table and the run's date go into doc/model.md.
isf-check: build/extracted/qvco_core.merged.spice
	rm -rf build/isf_check && mkdir -p build/isf_check
	signoff sim signoff/berthquad.toml model --corner typ --out build/isf_check/model > build/isf_check/model.log 2>&1 || { tail -20 build/isf_check/model.log; exit 1; }
	set -o pipefail; python3 model/isf_check.py build/isf_check | tee build/isf_check/isf_check.txt

clean:
	rm -rf build
