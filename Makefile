PYTHON ?= python3
CELLS = imshift_tap imshift_dvf4 imshift_std imshift_iso imshift_dvf4en imshift_pass imshift_halflatch imshift_down imshift_lclatch imshift_decap
APT_PACKAGES = make patch

.PHONY: all setup schematics gds lef extract views lib signoff study size converge demo test

# sign-off first, because the study page reads its figures
all:
	$(MAKE) signoff
	$(MAKE) study
	$(MAKE) demo

# apt needs root; elsewhere the packages must already be there
setup:
	if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		apt-get update && apt-get install -y --no-install-recommends $(APT_PACKAGES); fi
	$(PYTHON) -m pip install -e '.[test]'

# the converters' committed schematics, from the same sizing tables as their layout
schematics:
	$(PYTHON) -m imshift.cli schematic

gds:
	$(PYTHON) -m imshift.cli gds $(CELLS)

# the committed views; signoff compares them with build/lef
lef: gds
	$(PYTHON) -m imshift.cli lef $(CELLS)
	cp $(CELLS:%=build/lef/%.lef) lef/

extract: gds
	signoff extract signoff/imshift.toml $(CELLS)

# characterisation on build/extracted, then Liberty, Verilog and datasheets in build/
views: extract
	$(PYTHON) -m imshift.cli characterise $(CELLS)
	$(PYTHON) -m imshift.cli verilog
	$(PYTHON) -m imshift.cli datasheets

# the committed views; signoff compares them with build/
lib: views
	mkdir -p lib doc/datasheets
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/*.rst doc/datasheets/

signoff: views
	$(PYTHON) -m imshift.cli lef $(CELLS)
	signoff run signoff/imshift.toml

# the study page, from the last signoff run and our deck on the kit's sg13g2_LevelUp
study:
	$(PYTHON) -m imshift.cli study

# every grid of the converters' tables at every corner, then doc/sizing.rst for DVF4 and the standard
# converter and doc/sizing_rivals.rst for the two rivals; the loop writes its choices into the
# tables, from which the schematics are written again
size:
	$(PYTHON) -m imshift.cli size dvf4 std
	$(PYTHON) -m imshift.cli size pass halflatch --page doc/sizing_rivals.rst
	$(PYTHON) -m imshift.cli schematic

# the convergence table of the decks' and the characteriser's transient settings, doc/benches.rst;
# the chosen settings are then written into benches/converter_deck.py and src/imshift/characterise.py
converge: extract
	$(PYTHON) -m imshift.cli converge

# the abutment array and the demonstrator tile, drawn, then signed off with density
demo:
	$(PYTHON) -m imshift.cli row
	$(PYTHON) -m imshift.cli demo
	signoff run signoff/demo.toml

# after make signoff: the bench tests read its figures and check its netlists against build/extracted.
# Whole files to a worker, so that a module's shared runs are made once; one worker a core
test:
	$(PYTHON) -m pytest -q -n $$(nproc) --dist loadfile tests
