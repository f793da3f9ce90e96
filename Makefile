# Algem: D-band transmit driver macro on IHP SG13G2.
#   make          the main job: the whole amplifier's function bench at the typical corner
#   make design   re-run the design scripts: the dual-peak Gmax embedding (design/gmax.py writes
#                 design/gmax_values.spice), then the matches on the embedded stages
#                 (design/match.py writes design/match_values.spice)
#   make test     pytest, then `signoff run` whole on each configuration in signoff/
#   make review   the review runs of doc/design_review.rst (operating points, sequencing, cores)
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function design test pytest signoff review
all: function

function:
	signoff sim signoff/algem.toml function --corner tt

design:
	$(PYTHON) design/gmax.py
	$(PYTHON) design/match.py

test: pytest signoff

pytest:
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

review:
	$(PYTHON) review/run_dc.py
	$(PYTHON) review/cores.py
