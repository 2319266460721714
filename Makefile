PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/lna.toml signoff/lna_core.toml signoff/lp.toml

.PHONY: check test signoff run run-lp venv clean mismatch crossings montecarlo layout layout-plot views datasheet resistance stability-sweep

check: test layout signoff

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

# Only SIGNOFF PASS is signed off; OPEN means that every failure stands in signoff/pending.
# The configurations run side by side, and each log is printed whole once all have ended.
signoff: venv layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/$$name.signoff.log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/$$name.signoff.log; \
		verdict=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	echo "KNOWN MISSES (tests/misses.rst)"; cat tests/misses.rst; \
	exit $$status

# One nominal die at tt: both codes from the trim, then its gain, flatness, noise figure, S11,
# imbalance, pair current and power. The mismatch samples are left to CI and make mismatch.
run: venv layout
	signoff sim signoff/lna.toml trim --corner tt --samples 0

# The same for lofnoise_lp, whose leaves are all schematics
run-lp: venv
	signoff sim signoff/lp.toml trim --corner tt --samples 0

# LAYOUT
# Magic draws lna_core with the kit's device procedures; signoff extracts it and every bench of
# both configurations simulates that netlist.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl < /dev/null > build/lna_core.magic.log 2>&1 || { tail -n 20 build/lna_core.magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

# doc/lna_core_layout.png is generated from the drawn GDS and committed
layout-plot: build/gds/lna_core.gds
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/plot.py $< doc/lna_core_layout.png

# WIRING RESISTANCE
# Outside CI. Magic's resistance extraction of the drawn core gives the path table, and the whole
# macro with the core extracted with resistance compares isense in trim with the pair in use at
# tt, ss_cold and ff_cold. Both go into doc/resistance.rst.
resistance: venv layout
	$(PY) layout/resistance.py

# RECORDS OUTSIDE CI
# The mismatch run takes the trim bench over 200 fixed-seed samples at tt and at the corner whose
# bias code has the least room; the crossings run takes each block's shortest bench once at the
# crossings of the ranges. Both rewrite their record in doc/.
JOBS ?= 2
MISMATCH_SAMPLES ?= 200
MISMATCH_CORNERS ?= tt ff_cold

mismatch: venv layout
	@mkdir -p build
	@for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/lna.toml trim --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
			--out build/mismatch/$$corner > build/mismatch.$$corner.log 2>&1 \
			|| echo "mismatch: a row missed or a run failed at $$corner, see build/mismatch.$$corner.log"; \
	done
	$(PY) benches/mismatch_record.py $(addprefix build/mismatch/,$(MISMATCH_CORNERS))

crossings: venv layout
	signoff extract signoff/lna.toml lna_core
	$(PY) benches/crossings.py

# The Monte Carlo fits the model at the four corners with the model bench (lna_core extracted),
# takes the sense error from 20 mismatch samples of the trim bench at each corner, then runs the
# trim on the model over 10,000 dies and rewrites doc/montecarlo.rst. signoff sim exits 1 when a
# trim row misses in a sample; the samples' readings are still used, and montecarlo.py stops on a
# sample that gave none.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
comma := ,
space := $(subst ,, )

montecarlo: venv layout
	@mkdir -p build
	signoff sim signoff/lna.toml model --samples 0 -j 4 --out build/montecarlo/models > build/montecarlo.models.log 2>&1 \
		|| { tail -n 5 build/montecarlo.models.log; exit 1; }
	signoff sim signoff/lna.toml trim --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 20 -j 4 \
		--out build/montecarlo/sense > build/montecarlo.sense.log 2>&1 \
		|| echo "montecarlo: a trim row missed or a run failed, see build/montecarlo.sense.log"
	$(PY) benches/montecarlo.py --sense build/montecarlo/sense \
		$(foreach corner,$(MODEL_CORNERS),build/montecarlo/models/spec/model/$(corner)/model.json)

# STABILITY SWEEP
# The stability bench over supply bond wires of 0.4, 0.8 and 1.2 nH each and Lg at Q 20, 40, 70 and
# 80, at every corner, at mc 0, 7, 15 and the trimmed code, with 100 and 250 fF source pads and
# isense grounded, open and held by the tester; it rewrites doc/stability.rst.
stability-sweep: venv layout
	signoff extract signoff/lna.toml lna_core
	$(PY) benches/stability_sweep.py -j $(JOBS)

# DATASHEET VIEWS
# The views run trims each corner of signoff/lna.limits.toml on the transistors and writes its
# Touchstone file, response and noise figure at the trimmed codes into build/views/CORNER
# (VIEWS_CORNERS=tt for some corners only). doc/datasheet/*.png are generated by make datasheet
# from the views of one whole run, and committed.
VIEWS_CORNERS ?=

views: venv layout
	signoff extract signoff/lna.toml lna_core
	$(PY) benches/views.py -j $(JOBS) $(addprefix --corner ,$(VIEWS_CORNERS))

datasheet: venv views montecarlo
	$(PY) doc/plots.py

clean:
	rm -rf build
