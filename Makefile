# LETRA: layouts, netlists and sign-off

PYTHON_EXE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/ldo.toml
BUILT := build/.built
LDO_SOURCES := $(wildcard ldo/*.sch ldo/*.sym) ldo/xschemrc ldo/sizes.toml ldo/write_ladder.py
SOURCES := $(shell find letra -name '*.py') $(wildcard letra/library/*.toml) benches/mos_deck.py benches/pair_deck.py benches/mim_deck.py benches/mirror_deck.py benches/ladder_deck.py pyproject.toml $(LDO_SOURCES)
LDO_PORTS := VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
LDO_NETLISTS := build/ldo/letra_ldo.spice build/ldo/sizes.spice build/ldo/letra_ldo_sized.spice

.PHONY: all venv build netlist schematics benches check-layout check-original signoff characterise characterise-all wiring-loss test clean FORCE

all: signoff

# The venv is made in place, because its scripts hold its own path, and removed
# again if any step fails, so a later run never takes a broken one as made.
$(VENV)/.done: pyproject.toml
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "error: $(PYTHON_EXE) cannot import klayout.db; set PYTHON_EXE to a Python that has the klayout module" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && \
	$(PY) -c "import klayout.db" && \
	$(PY) -m pip install -q -e ".[test]" && \
	touch $@ || { rm -rf $(VENV); echo "error: could not set up $(VENV) from $(PYTHON_EXE)" >&2; exit 1; }

venv: $(VENV)/.done

# layouts, netlists and the bench deck
# `make build` always rebuilds, because the fault runs patch a generator and then
# call it. Every other target rebuilds only when a source is newer than the stamp.
ifneq ($(filter build,$(MAKECMDGOALS)),)
$(BUILT) $(LDO_NETLISTS): FORCE
endif

$(BUILT): $(VENV)/.done $(SOURCES) $(LDO_NETLISTS)
	@rm -f $@
	$(PY) -m letra.build
	$(PY) benches/mos_deck.py --out build/benches/mos.sp
	$(PY) benches/pair_deck.py --out build/benches/pair.sp
	$(PY) benches/mim_deck.py --out build/benches/mim.sp
	$(PY) benches/mirror_deck.py --out build/benches/mirror.sp
	$(PY) benches/ladder_deck.py --out build/benches/ladder.sp
	@touch $@

build: $(BUILT)

# regulator netlist from the xschem schematics, and the .param lines of its sizes
# xschem keeps its settings in ~/.xschem and cannot start without a home folder.
build/ldo/letra_ldo.spice: $(VENV)/.done $(LDO_SOURCES) letra/netlist.py letra/sizes.py letra/files.py
	@[ -n "$$HOME" ] || { echo "error: HOME is not set, and xschem needs a home folder" >&2; exit 1; }
	@mkdir -p "$$HOME/.xschem"
	$(PY) ldo/write_ladder.py --check
	$(PY) -m letra.netlist ldo/letra_ldo.sch $@ --ports "$(LDO_PORTS)"

build/ldo/sizes.spice: $(VENV)/.done ldo/sizes.toml letra/sizes.py letra/files.py
	$(PY) -m letra.sizes ldo/sizes.toml $@

# the schematic that signoff and the benches simulate: the sizes' .param lines, then the subcircuits
build/ldo/letra_ldo_sized.spice: build/ldo/sizes.spice build/ldo/letra_ldo.spice
	cat build/ldo/sizes.spice build/ldo/letra_ldo.spice > $@.part && mv $@.part $@

netlist: $(LDO_NETLISTS)

# the generated ladder and multiplexer schematics, committed beside their script
schematics: venv
	$(PY) ldo/write_ladder.py

# the committed deck is regenerated here and compared with the build by signoff's rebuilt check
benches: venv
	$(PY) benches/mos_deck.py
	$(PY) benches/pair_deck.py
	$(PY) benches/mim_deck.py
	$(PY) benches/mirror_deck.py
	$(PY) benches/ladder_deck.py

check-layout: $(BUILT)
	$(PY) -m letra.layout_check build/gds/letra_ring_*.gds
	$(PY) -m letra.layout_check --expect array build/gds/letra_ringed_*.gds
	$(PY) -m letra.layout_check --expect pair build/gds/letra_pair_*.gds
	$(PY) -m letra.layout_check --expect mirror build/gds/letra_mirror_*.gds
	$(PY) -m letra.layout_check --no-ring build/gds/letra_mos_*.gds
	$(PY) -m letra.layout_check --passive build/gds/letra_mim_*.gds build/gds/letra_ladder_*.gds build/gds/letra_pnp_*.gds

check-original: $(BUILT)
	$(PY) -m letra.original build/gds/*.gds

signoff: $(BUILT)
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# fixed-seed Monte Carlo of the extracted pairs' offset and mirrors' ratio at the blocks' sizes,
# each against the kit's mismatch coefficients by hand; either script fails outside a factor of 1.5
characterise: $(BUILT)
	$(PY) benches/pair_mc.py --extract signoff/primitives.toml
	$(PY) benches/mirror_mc.py --config signoff/primitives.toml

# the same for the corners of the generators' ranges too, which took 31 minutes on one core, so
# CI runs only the sizes of the blocks
characterise-all: $(BUILT)
	$(PY) benches/pair_mc.py --extract signoff/primitives.toml --cells letra/library/diff_pair.toml letra/library/diff_pair_corners.toml
	$(PY) benches/mirror_mc.py --config signoff/primitives.toml --cells letra/library/cascode_mirror.toml letra/library/cascode_mirror_corners.toml

# doc/wiring_loss.rst and doc/wiring_loss.png from the logs of the last full primitives sign-off
wiring-loss: venv
	$(PY) -m pip install -q -e ".[plot]"
	$(PY) doc/wiring_loss.py
	$(PY) doc/wiring_plot.py

# pytest exits 5 when it collects nothing, and that fails the run like any other error
test: $(BUILT)
	$(PY) -m pytest -q tests || { status=$$?; \
		[ $$status -ne 5 ] || echo "error: pytest collected no tests" >&2; exit $$status; }
	$(MAKE) --no-print-directory check-layout check-original
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory characterise

clean:
	rm -rf build

FORCE:
