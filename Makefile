# EUPSA: the two commands that set up a fresh machine are `make lock` (the main job: the lock run
# at tt, N = 30, printing its figures and writing docs/lock.png) and `make test` (the tests and
# the sign-off). Needs ngspice, the sky130A kit in $PDK_ROOT and `signoff` on the PATH.
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
NDIV ?= 30
CORNER ?= tt_27C_1v80

.PHONY: setup lock lock-corners test pytest logic layout layout-gds layout-plot signoff signoff-vco tuning clean

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the lock run at typical: band table, preset, whole transistor loop from the first hold at
# +-0.4 T_vco (about 1.17 us of lock run; 58 CPU minutes on one thread in make lock-corners' run,
# six at once; RV-7's 10 is not met: signoff/pending loop_run_time); signoff sim's status (non-zero
# when a row is missed) is the target's, after the plot
lock: layout
	signoff sim signoff/eupsa.toml loop --corner $(CORNER) --at ndiv=$(NDIV) --out build/lock; \
	status=$$?; png=$$(find build/lock -name lock.png | head -1); \
	if [ -n "$$png" ]; then cp "$$png" docs/lock.png; else echo "no lock plot was written"; status=1; fi; \
	exit $$status

# the whole transistor loop at the loop rows' corners and both N (the sign-off's loop bench runs
# it at tt, N = 30 only, and the two runs elsewhere): 53.6 - 60.9 CPU minutes a run, six at once;
# docs/lock-corners.md records each run, failures too
lock-corners: layout
	-EUPSA_LOOP=whole signoff sim signoff/eupsa.toml loop --corner tt_27C_1v80,ss_125C_1v71,ff_n40C_1v89 \
		--at ndiv=30,31 --out build/lock-corners > build/lock-corners.log 2>&1
	$(PY) benches/lock_table.py build/lock-corners > build/lock-corners.md
	{ echo "# The whole transistor loop at the loop rows' corners"; echo; \
	  echo "Written by \`make lock-corners\` (benches/lock_table.py) from its runs of $$(git describe --always --dirty) (a "-dirty" tree had uncommitted changes)."; \
	  echo; cat build/lock-corners.md; } > docs/lock-corners.md

# a signoff log's last line must be SIGNOFF PASS or SIGNOFF OPEN
last_line_pass_or_open = @last=$$(tail -n 1 $(1)); echo "last line: $$last"; \
	case "$$last" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) exit 0;; *) exit 1;; esac

# pytest on the scripts, the drawn core's GDS, the whole sign-off, then the drawn core's own
# sign-off; each signoff's last line must be PASS or OPEN
test: setup pytest layout signoff signoff-vco
pytest:
	$(PY) -m pytest -q tests
signoff: layout
	signoff run signoff/eupsa.toml 2>&1 | tee build/signoff.log
	$(call last_line_pass_or_open,build/signoff.log)
signoff-vco: layout
	signoff run signoff/vco.toml 2>&1 | tee build/signoff-vco.log
	$(call last_line_pass_or_open,build/signoff-vco.log)

# the drawn oscillator core (klayout.db shapes; no GDS is committed), Magic's extraction of it with its
# fingers merged (the netlist the benches simulate), and its plot
layout: layout-gds
	signoff extract -D own_extraction= --to build/magic signoff/vco.toml vco
	$(PY) layout/merge.py build/magic/vco.spice circuits/vco.spice build/extracted/vco_merged.spice
layout-gds: setup
	$(PY) layout/vco.py build/layout/vco.gds
layout-plot: layout
	$(PY) layout/plot.py build/layout/vco.gds docs/layout.png

# the logic's lint, synthesis and cocotb tests alone (the sign-off's `logic` bench runs the same)
logic: setup
	$(PY) logic/run_tests.py

# docs/tuning.png from the osc bench's logs at the three corners (a missed row does not stop the plot)
tuning: layout
	-signoff sim signoff/eupsa.toml osc --out build/tuning
	$(PY) model/plot_tuning.py --run build/tuning -o docs/tuning.png

clean:
	rm -rf build
