# ------------------------------------------------------------------
# Makefile    lestia simulation and sign-off targets
# ------------------------------------------------------------------

CORNER ?= tt
CODE   ?= 7
PYTHON ?= python3
CONFIG := signoff/tia.toml
ACDIR  := build/signoff/tia.sim.ac/spec/ac/$(CORNER)

.PHONY: tia test pytest signoff pending clean layout extract picture

# whole amplifier with the photodiode bench, one corner
tia:
	signoff sim $(CONFIG) ac --corner $(CORNER)
	PYTHONPATH=. $(PYTHON) scripts/plot_ac.py $(ACDIR)/ac.raw --code $(CODE) --corner $(CORNER) \
		--png build/tia_$(CORNER)_c$(CODE).png

# drawn core, GDS and Magic extraction
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds/tia_core.gds

extract: layout
	signoff extract signoff/tia_core.toml tia_core

picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/tia_core.gds -rd png=doc/core_layout.png

# library tests, then every sign-off check
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
