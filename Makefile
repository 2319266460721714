PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/lna.toml signoff/lna_core.toml

.PHONY: check test signoff run venv clean mismatch crossings montecarlo layout layout-plot

check: test layout signoff

venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

# Only SIGNOFF PASS is signed off; OPEN means that every failure stands in signoff/pending.
signoff: venv
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
		verdict=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	echo "KNOWN MISSES (tests/misses.rst)"; cat tests/misses.rst; \
	exit $$status

run: venv
	signoff sim signoff/lna.toml trim --corner tt
	signoff sim signoff/lna.toml function --corner tt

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

# RECORDS OUTSIDE CI
# The mismatch run takes the trim bench over 200 fixed-seed samples at tt and at the corner whose
# bias code has the least room; the crossings run takes each block's shortest bench once at the
# crossings of the ranges. Both rewrite their record in doc/.
JOBS ?= 2
MISMATCH_SAMPLES ?= 200
MISMATCH_CORNERS ?= tt ff_cold

mismatch: venv
	@mkdir -p build
	@for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/lna.toml trim --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) \
			--out build/mismatch/$$corner > build/mismatch.$$corner.log 2>&1 \
			|| echo "mismatch: a row missed or a run failed at $$corner, see build/mismatch.$$corner.log"; \
	done
	$(PY) benches/mismatch_record.py $(addprefix build/mismatch/,$(MISMATCH_CORNERS))

crossings: venv layout
	signoff extract signoff/lna_core.toml lna_core
	$(PY) benches/crossings.py

# The Monte Carlo fits the model at the four corners with the model bench (lna_core extracted),
# then runs the trim on it over 10,000 dies and rewrites doc/montecarlo.rst.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

montecarlo: venv layout
	@mkdir -p build
	signoff sim signoff/lna.toml model --samples 0 -j 4 --out build/montecarlo/models > build/montecarlo.models.log 2>&1 \
		|| { tail -n 5 build/montecarlo.models.log; exit 1; }
	$(PY) benches/montecarlo.py $(foreach corner,$(MODEL_CORNERS),build/montecarlo/models/spec/model/$(corner)/model.json)

clean:
	rm -rf build
