# Algem: D-band transmit driver macro on IHP SG13G2.
#   make          the main job: the whole amplifier's function bench at the typical corner
#   make design   refit the four matches on the embedded stages with pa_out extracted
#                 (design/match.py writes design/match_values.spice)
#   make embedding  rerun the dual-peak Gmax embedding first (design/gmax.py writes
#                 design/gmax_values.spice), then the layout, its extraction and the matches
#   make layout   draw pa_out: layout/pa_out.py writes build/gds/pa_out.gds and the generated
#                 route include layout/pa_out_routes.spice (make figures: its picture, by
#                 layout/plot.py, in doc/figures/pa_out_layout.png)
#   make test     the layout, the model, pytest, then `signoff run` whole on each configuration in
#                 signoff/
#   make model    compile the Verilog-A model (model/algem.va) with OpenVAF into
#                 build/model/algem.osdi
#   make review   the review runs of doc/design_review.rst (operating points, sequencing, base
#                 ripple, cores, thermal coupling, the lengthened base route)
#   make review-mismatch  the mismatch review of S21 at slow_hot: each npn13G2's area at 0.9
#                 and 1.1 in turn, and 100 fixed-seed kit samples (doc/design_review.rst, F2)
#   make crossings  each block's shortest benches once at the crossings of the specification's
#                 ranges (review/review.toml: slow_cold, fast and hot at low supply, passives
#                 against transistors both ways); the log is build/crossings.log. Outside CI.
#   make integrator  the review runs behind the datasheet's figures for integration
#                 (review/review.toml, review/datasheet.toml), one bench at one corner at a
#                 time, on the circuit in the tree; the log is build/integrator.log. Outside
#                 CI. Absolute maximum input power: bvcer (the card's breakdown figures for a
#                 unit fed as built) at the five corners and absmax at fast_cold and fast_hot
#                 (pin_abs_max_dbm, vce_peak_sat_v); S22 and Zin across the band: rec_sp at
#                 the five corners, then review/s22_zin.py writes
#                 doc/s22_zin.rst; IREF accuracy: sparam and p1db with the IREF pin's current
#                 at 0.9, 1.0 and 1.1 times irefsrc's own nominal (iref_sparam, iref_p1db) at
#                 slow_hot and fast_cold; the rail's load steps: railstep at tt, slow_hot and
#                 fast_cold (gain_step_dev_db, gain_settle_ns). About 100 minutes on one thread.
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function design layout extract figures test pytest signoff review crossings model
all: function

# every bench of signoff/algem.toml simulates pa_out's extraction and loads the model, so each
# target that simulates depends on the layout (its GDS and route include) and the model
function: layout model
	signoff sim signoff/algem.toml function --corner tt

# The matches are fitted on the stages with pa_out as drawn: its C-only extraction (signoff
# extract writes build/extracted/pa_out.spice) in place of its schematic.
EXTRACTED_CELLS := cells/core1.spice,cells/core2.spice,cells/enable.spice,build/extracted/pa_out.spice
# Refit the matches on the drawn cell's extraction.
design: extract
	$(PYTHON) design/match.py --cells $(EXTRACTED_CELLS)

# Rerun the embedding, then draw, extract and refit the matches. design/gmax.py characterises
# stage 3 with the drawn cell's extracted capacitances and sets X2's side, which
# layout/pa_out.py reads. The committed embedding is design/gmax.py's output at 7c2b400; on the
# redrawn cell it moves core 3 to a point with less S21 (doc/failures.rst).
.PHONY: embedding
embedding: extract
	$(PYTHON) design/gmax.py
	$(MAKE) layout
	signoff extract signoff/pa_out.toml pa_out
	$(PYTHON) design/match.py --cells $(EXTRACTED_CELLS)

KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	@mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/pa_out.py -rd out=build/gds

# pa_out's C-only extraction (build/extracted/pa_out.spice), which design/gmax.py's device runs
# and its tests read for the drawn stage 3's capacitances
extract: layout
	signoff extract signoff/pa_out.toml pa_out

figures: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/plot.py -rd gds=build/gds/pa_out.gds

test: layout model pytest signoff

# the model, compiled only when its source changes
model: build/model/algem.osdi
build/model/algem.osdi: model/algem.va
	@mkdir -p build/model
	openvaf model/algem.va -o build/model/algem.osdi

pytest: model extract
	$(PYTHON) -m pytest -q tests

# Each configuration's verdict is its output's last line; only SIGNOFF PASS is signed off,
# SIGNOFF OPEN means every failure is on signoff/pending. FAIL or ERROR stops make.
signoff:
	@mkdir -p build
	@set -e; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; \
	  signoff run $$c > build/$$n.signoff.log 2>&1 || true; \
	  cat build/$$n.signoff.log; \
	  last=$$(tail -n 1 build/$$n.signoff.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "signoff: $$c did not end in PASS or OPEN"; exit 1;; \
	  esac; \
	  if [ -d build/signoff/$$n ]; then $(PYTHON) tools/bench_times.py build/signoff/$$n; fi; \
	done

# the thermal coupling run (V4) at tt and slow_hot, and S21 with stage 3's base route drawn
# 40 um long (32 pH) in place of its 12.7 um (V3): the extracted rows must see the route
review: layout model
	$(PYTHON) review/run_dc.py
	$(PYTHON) review/cores.py
	signoff sim review/review.toml thermal --corner tt
	signoff sim review/review.toml thermal --corner slow_hot
	signoff sim review/review.toml sparam --corner tt
	signoff sim review/review.toml sparam --corner tt --at pa3_lb=32e-12
	$(MAKE) review-stacks

# S21 at slow_hot with stage 3's drawn stack and route resistances (pa3_rb, pa3_rc, pa3_re in
# the generated include), with them set to a micro-ohm (zero stops ngspice), and with the base
# stack's doubled: the budget predicts the move (doc/design_review.rst, W4). Then the drawn
# emitter return's inductance stepped to 5 pH in all (pa3_le plus the 0.048 pH of the seams in
# circuit/stage3.spice; F1), and S21 and OP1dB with stage 3's paths at the process
# specification's maximum figures (the include's *_max, with the same TC1 at 85 C; F2).
route = $(shell sed -n 's/.* $(1)=\([0-9.e+-]*\).*/\1/p' layout/pa_out_routes.spice)
RB_DRAWN = $(call route,pa3_rb)
AT_MAX = --at pa3_rb=$(call route,pa3_rb_max) --at pa3_rc=$(call route,pa3_rc_max) --at pa3_re=$(call route,pa3_re_max)
.PHONY: review-stacks review-supply
review-stacks: layout model
	signoff sim review/review.toml sparam --corner slow_hot --samples 0
	signoff sim review/review.toml sparam --corner slow_hot --samples 0 --at pa3_rb=1e-6 --at pa3_rc=1e-6 --at pa3_re=1e-6
	signoff sim review/review.toml sparam --corner slow_hot --samples 0 --at pa3_rb=$$(echo "2 * $(RB_DRAWN)" | bc -l)
	signoff sim review/review.toml sparam --corner slow_hot --samples 0 --at pa3_le=4.952e-12
	signoff sim review/review.toml sparam --corner slow_hot --samples 0 $(AT_MAX)
	signoff sim review/review.toml p1db --corner slow_hot --samples 0 $(AT_MAX)

# The damped decoupling's loop inductance (pa_ldc in the generated include) doubled at fast_cold:
# the kick and K (k_min of the sparam bench) must stay met (F4)
review-supply: layout model
	signoff sim review/review.toml kick --corner fast_cold --at pa_ldc=$$(awk "BEGIN { print 2 * $(call route,pa_ldc) }")
	signoff sim review/review.toml sparam --corner fast_cold --samples 0 --at pa_ldc=$$(awk "BEGIN { print 2 * $(call route,pa_ldc) }")

# The mismatch review of S21 at slow_hot (review/mismatch.toml, review/mismatch.py; the record is
# in doc/design_review.rst, F2): each npn13G2 instance's area factor at 0.9 and 1.1 in turn on
# the nominal models, then the band edges over 100 fixed-seed kit samples (two at a time), and
# their summary against the area run's nominal. Outside CI; the log is build/review-mismatch.log.
MISMATCH_OUT := build/signoff/review-mismatch
MISMATCH_NOMINAL = $(MISMATCH_OUT).area/spec/mismatch_area/slow_hot/command.log
.PHONY: review-mismatch
review-mismatch: layout model
	@mkdir -p build
	@rev=$$(git describe --always --dirty --abbrev=7); { \
	echo "== make review-mismatch at $$rev"; \
	signoff sim review/mismatch.toml mismatch_area --corner slow_hot --samples 0 -j 1 \
	  --out $(MISMATCH_OUT).area 2>&1 || echo "review-mismatch: the area run exited $$?"; \
	signoff sim review/mismatch.toml mismatch_edges --corner slow_hot --samples 100 -j 2 \
	  --out $(MISMATCH_OUT).samples 2>&1 || echo "review-mismatch: the samples run exited $$?"; \
	nom=$$(sed -n 's/^nominal_s21_edge_min_db = //p' $(MISMATCH_NOMINAL)); \
	$(PYTHON) review/mismatch.py summary $(MISMATCH_OUT).samples/spec/values.csv \
	  --nominal "$$nom" 2>&1 || echo "review-mismatch: the summary exited $$?"; \
	} | tee build/review-mismatch.log

# One corner after another, one bench at a time; the record of each run is in doc/design_review.rst.
CROSSINGS := slow_cold x_fast_hot_low x_rc_slow_dev_fast x_rc_slow_dev_fast_cold x_rc_fast_dev_slow x_rc_fast_dev_slow_hot
CROSS_BENCHES := sparam loop ripple wake off
crossings: layout model
	@mkdir -p build
	@for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  signoff sim review/review.toml $$b --corner $$c 2>&1 || echo "crossings: $$b at $$c exited $$?"; \
	done; done | tee build/crossings.log

# The review runs behind the datasheet's figures for integration. Each run keeps its folder
# build/signoff/integrator.BENCH.CORNER (with .SCALE for the IREF runs); the rec_sp runs go where `make datasheet-records` puts them,
# with commit.txt, since review/s22_zin.py reads them there.
INTEGRATOR_LOG := build/integrator.log
.PHONY: integrator
integrator: layout model
	@mkdir -p build
	@rev=$$(git describe --always --dirty --abbrev=7); echo "== make integrator at $$rev" | tee $(INTEGRATOR_LOG); \
	run() { signoff sim "$$@" -j 1 2>&1 || echo "integrator: $$* exited $$?"; }; \
	for c in $(RECORD_CORNERS); do run review/review.toml bvcer --corner $$c \
	  --out build/signoff/integrator.bvcer.$$c; done | tee -a $(INTEGRATOR_LOG); \
	for c in fast_cold fast_hot; do run review/review.toml absmax --corner $$c \
	  --out build/signoff/integrator.absmax.$$c; done | tee -a $(INTEGRATOR_LOG); \
	for c in $(RECORD_CORNERS); do o=build/signoff/datasheet.sim.rec_sp.$$c; \
	  run review/datasheet.toml rec_sp --corner $$c --out $$o; echo $$rev > $$o/commit.txt; \
	done | tee -a $(INTEGRATOR_LOG); \
	$(PYTHON) review/s22_zin.py 2>&1 | tee -a $(INTEGRATOR_LOG); \
	for c in slow_hot fast_cold; do for s in 0.9 1.0 1.1; do for b in iref_sparam iref_p1db; do \
	  run review/review.toml $$b --corner $$c --at iref_scale=$$s \
	    --out build/signoff/integrator.$$b.$$c.$$s; \
	done; done; done | tee -a $(INTEGRATOR_LOG); \
	for c in tt slow_hot fast_cold; do run review/review.toml railstep --corner $$c \
	  --out build/signoff/integrator.railstep.$$c; done | tee -a $(INTEGRATOR_LOG)

# Datasheet records on the transistors (review/datasheet.toml: signoff/algem.toml with record
# benches added; pa_out extracted), one bench at one corner after another, outside CI. Each run
# keeps its own folder build/signoff/datasheet.sim.BENCH.CORNER/, where doc/plots.py reads the
# curves that its deck wrote (signoff empties a run's folder first, so one folder a corner),
# and commit.txt, the commit at the target's start (-dirty: with uncommitted changes then).
RECORD_CORNERS := tt slow_cold slow_hot fast_cold fast_hot
RECORD_BENCHES := rec_sp rec_wake rec_pout
.PHONY: datasheet-records plots sweeps
datasheet-records: layout model
	@mkdir -p build
	@rev=$$(git describe --always --dirty --abbrev=7); \
	for b in $(RECORD_BENCHES); do for c in $(RECORD_CORNERS); do \
	  o=build/signoff/datasheet.sim.$$b.$$c; \
	  signoff sim review/datasheet.toml $$b --corner $$c -j 1 --out $$o 2>&1 \
	    || echo "datasheet-records: $$b at $$c exited $$?"; \
	  echo $$rev > $$o/commit.txt; \
	done; done | tee -a build/datasheet-records.log

# The datasheet's PNGs in doc/figures/ from the record runs and the sweeps' runs (doc/plots.py
# names each), and its table from the sign-off run recorded in doc/records/ (DATASHEET_RUN).
DATASHEET_RUN ?= doc/records/run_8243604
plots:
	$(PYTHON) doc/datasheet_table.py $(DATASHEET_RUN) doc/datasheet_table.rst
	$(PYTHON) doc/plots.py

# The model's sweeps, outside CI: at each corner the model bench (its transistor runs and fit),
# then the model's own runs (model/sweeps.py writes doc/sweeps.rst and its PNGs, then runs
# doc/plots.py --only model); SWEEP_JOBS corners at a time, one core each.
SWEEP_JOBS ?= 2
sweeps: layout model
	$(PYTHON) model/sweeps.py -j $(SWEEP_JOBS)
