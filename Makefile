#---------------------------------------------------------------
# Makefile              build, main job and tests of lna122
#---------------------------------------------------------------
PY := .venv/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout
GDS := build/gds/lna122_core.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test venv layout layout-png flow clean recentre crossings window trim-table ideal-spread \
	plots datasheet model-fits model-spread leads rc-check lvs-netlist layout-lna122

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# the signed-off view by default; make sim VIEW=schematic for the schematic core
VIEW ?= extracted
sim: venv layout
	signoff extract signoff/lna122_core.toml
	$(PY) benches/sim.py --view $(VIEW)

# the core is drawn on every call, so a patched script is never hidden behind an older GDS
layout:
	mkdir -p $(dir $(GDS))
	$(KLAYOUT) -zz -r layout/lna122_core.py -rd gds=$(GDS)

# the drawn LNA round the core with its pads, the lead pieces of its f and l wires, each line's
# shortest route, and its picture
layout-lna122: venv layout
	$(PY) layout/lna122.py --core $(GDS) --out build/gds/lna122.gds --leads layout/lna122_leads_top.toml \
		--routes layout/lna122_routes.toml
	$(KLAYOUT) -zz -r layout/lna122_png.py -rd gds=build/gds/lna122.gds -rd png=doc/lna122_layout.png

layout-png: layout
	$(KLAYOUT) -zz -r layout/lna122_core_png.py -rd gds=$(GDS) -rd png=doc/lna122_core_layout.png

test: venv layout
	$(PY) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (figures and parts not yet met or built)"
	@cat signoff/pending

# the drawn-lead table from the layout script, then the networks' lead elements from it
leads: venv
	mkdir -p $(dir $(GDS))
	$(KLAYOUT) -zz -r layout/lna122_core.py -rd gds=$(GDS) -rd table=layout/lna122_leads.toml
	$(PY) model/wiring.py

# the drawn LNA's LVS netlist, each line and lead a short, from the top level
lvs-netlist: venv
	$(PY) layout/lna122_lvs.py

# the core extracted with resistance against the sign-off view at tt 27 C, fast -40 C and the
# fourth corner, codes 0, 3 and 7 (a few minutes); results in build/rc_check. CORNERS=tt CODES=0
# runs a part of it.
rc-check: venv layout
	$(PY) benches/rc_check.py $(if $(CORNERS),--corners $(CORNERS)) $(if $(CODES),--codes $(CODES))

# trim register through the stock ORFS flow, filled and checked by the KLayout deck (about a minute); results in build/flow
flow:
	sh flow/run_flow.sh

# line sizes of the networks by search (about 15 minutes); results in build/recentre
recentre: venv layout
	signoff extract signoff/lna122_core.toml
	$(PY) benches/recentre.py

# shortest benches where the corners cross, the highgain corner among them; results in build/crossings
crossings: venv layout
	signoff extract signoff/lna122_core.toml
	$(PY) benches/crossings.py

# trim window at every sign-off corner, with mismatch samples; results in build/window.
# CORNERS=highgain SAMPLES=0 narrows it while designing, and the summary says so.
window: venv
	$(PY) benches/window_sweep.py $(if $(CORNERS),--corners $(CORNERS)) $(if $(SAMPLES),--samples $(SAMPLES))

# the model fitted at every sign-off corner (a few minutes), committed as model/lna122_fits.json
model-fits: venv layout
	$(PY) benches/model_fit_sweep.py

# the one trim table, from the committed model fits of every sign-off corner
trim-table: venv
	$(PY) model/generate_trim_table.py

# S21 and NF against stage current and temperature from the committed model fits; results in
# build/model_spread
model-spread: venv
	$(PY) model/model_spread.py

# the spread rows' samples, at the spread rows' corners, with an ideal per-die search in place of the table
ideal-spread: venv
	$(PY) benches/ideal_sweep.py

# the datasheet's curves at every sign-off corner: doc/lna122_s21_nf.png, doc/lna122_s21_code.png
plots: venv
	$(PY) benches/plots.py

# the datasheet's section of unmet figures, from signoff/pending
datasheet:
	python3 scripts/datasheet_misses.py

clean:
	rm -rf build
