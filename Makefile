PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/lna.toml signoff/lna_core.toml

.PHONY: check test signoff run venv clean

check: test signoff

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
	exit $$status

run: venv
	signoff sim signoff/lna.toml trim --corner tt
	signoff sim signoff/lna.toml function --corner tt

clean:
	rm -rf build
