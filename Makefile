#---------------------------------------------------------------
# Makefile              build, main job and tests of lna122
#---------------------------------------------------------------
PY := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test venv clean recentre crossings window trim-table ideal-spread

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

sim: venv
	$(PY) benches/sim.py

test: venv
	$(PY) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (figures and parts not yet met or built)"
	@cat signoff/pending

# line sizes of the networks by search (about 15 minutes); results in build/recentre
recentre: venv
	$(PY) benches/recentre.py

# shortest benches where the corners cross; results in build/crossings
crossings: venv
	$(PY) benches/crossings.py

# trim window at slow, tt and fast, and the table made from it
window: venv
	$(PY) benches/window_sweep.py

trim-table: venv
	$(PY) model/generate_trim_table.py

# the spread rows' samples with an ideal per-die search in place of the table
ideal-spread: venv
	$(PY) benches/ideal_sweep.py

clean:
	rm -rf build
