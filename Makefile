# LETRA: layouts, netlists and sign-off

PYTHON_EXE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml

.PHONY: all venv build benches check-layout check-original signoff test clean

all: signoff

$(VENV)/.done: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -c "import klayout.db" || { echo "error: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE" >&2; exit 1; }
	$(PY) -m pip install -q -e ".[test]"
	touch $@

venv: $(VENV)/.done

build: venv
	$(PY) -m letra.build
	$(PY) benches/mos_deck.py --out build/benches/mos.sp

# the committed deck is regenerated here and compared with the build by signoff's rebuilt check
benches: venv
	$(PY) benches/mos_deck.py

check-layout: build
	$(PY) -m letra.layout_check build/gds/letra_ring_*.gds build/gds/letra_ringed_*.gds
	$(PY) -m letra.layout_check --no-ring build/gds/letra_mos_*.gds

check-original: build
	$(PY) -m letra.original build/gds/*.gds

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# pytest exits 5 when it collects nothing, which is reported but not counted as a failure
test: build
	$(PY) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest collected no tests"; elif [ $$rc -ne 0 ]; then exit $$rc; fi
	$(MAKE) --no-print-directory check-layout check-original
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
