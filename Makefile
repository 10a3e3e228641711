# ------------------------------------------------------------------
# Makefile    lestia simulation and sign-off targets
# ------------------------------------------------------------------

CORNER ?= tt
CODE   ?= 7
PYTHON ?= python3
CONFIG := signoff/tia.toml
DESIGN := benches/design.toml
ACDIR  := build/signoff/tia.sim.ac/spec/ac/$(CORNER)

CORNER_BENCHES := ac stab bias_loop headroom noise im3 im3_codes lowband idd tran edge hd2_balanced
IREF_BENCHES   := headroom stab im3
# every corner and crossing of the design runs, read where the recipe uses it
IREF_CORNERS    = $(or $(shell $(PYTHON) -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("$(DESIGN)", "rb"))["corner"]))'),$(error no corner read from $(DESIGN)))
SAMPLES        ?= 100
JOBS           ?=

CORNERS_RUN  := signoff sim $(DESIGN) $(CORNER_BENCHES) --out build/corners
STARTUP_RUN  := signoff sim $(DESIGN) startup --out build/corners_startup
IREF_RUN      = signoff sim $(DESIGN) $(IREF_BENCHES) --corner $(IREF_CORNERS) --at iref_dc=90u,110u --out build/corners_iref
MISMATCH_RUN := signoff sim $(DESIGN) mismatch --corner tt --samples $(SAMPLES) --schematic $(if $(JOBS),-j $(JOBS)) --out build/mismatch

# datasheet runs, one folder each, because signoff sim empties its output folder
SCHEMATIC_RUN  := signoff sim $(CONFIG) ac --corner tt --schematic --out build/datasheet_schematic
SCHEMATIC_90U  := signoff sim $(CONFIG) ac --corner tt --schematic --at iref_dc=90u --out build/datasheet_iref90
SCHEMATIC_110U := signoff sim $(CONFIG) ac --corner tt --schematic --at iref_dc=110u --out build/datasheet_iref110
MODEL_OUT      ?= build/signoff/tia.sim.model
DATASHEET_NOTE ?=

.PHONY: tia test pytest signoff pending corners mismatch model datasheet layout extract picture clean

# whole amplifier with the photodiode bench, one corner
# signoff sim exits 1 on a missed row as well, so the plot is still drawn,
# and the plot script fails only on a missing raw file or an unread figure
tia: layout
	signoff sim $(CONFIG) ac --corner $(CORNER) || echo "make tia: a row was missed or the run failed, checked below"
	PYTHONPATH=. $(PYTHON) scripts/plot_ac.py $(ACDIR)/ac.raw --code $(CODE) --corner $(CORNER) \
		--figures $(ACDIR)/post.log --png build/tia_$(CORNER)_c$(CODE).png

# every bench at the corners and crossings, failures kept in the table
corners: layout
	-$(CORNERS_RUN)
	-$(STARTUP_RUN)
	-$(IREF_RUN)
	PYTHONPATH=. $(PYTHON) scripts/tables.py corners doc/corners.rst \
		--out build/corners --command "$(CORNERS_RUN)" \
		--out build/corners_startup --command "$(STARTUP_RUN)" \
		--out build/corners_iref --command "$(IREF_RUN)"

# fixed-seed mismatch samples at the typical corner
mismatch: layout
	-$(MISMATCH_RUN)
	PYTHONPATH=. $(PYTHON) scripts/tables.py mismatch doc/mismatch.rst \
		--out build/mismatch --command "$(MISMATCH_RUN)"

# Verilog-A model, fitted from block runs and compared with the transistors at tt
model: layout
	signoff sim $(CONFIG) model --corner tt

# datasheet and error budget from the runs above and the model bench
# The schematic runs go on past a missed row, because the schematic core lacks the
# drawn capacitance that the fixed feedback capacitor was trimmed against; the
# generator fails on any figure that a run did not print.
datasheet:
	-$(SCHEMATIC_RUN)
	-$(SCHEMATIC_90U)
	-$(SCHEMATIC_110U)
	PYTHONPATH=. $(PYTHON) scripts/datasheet.py doc/datasheet.rst \
		--corners build/corners "$(CORNERS_RUN)" \
		--startup build/corners_startup "$(STARTUP_RUN)" \
		--iref build/corners_iref "$(IREF_RUN)" \
		--mismatch build/mismatch "$(MISMATCH_RUN)" \
		--schematic build/datasheet_schematic "$(SCHEMATIC_RUN)" \
		--schematic-iref build/datasheet_iref90 "$(SCHEMATIC_90U)" \
		--schematic-iref build/datasheet_iref110 "$(SCHEMATIC_110U)" \
		--model $(MODEL_OUT) "make model" \
		--response doc/response_tt.png --response-fast doc/response_ff_cold.png \
		--corner-plot doc/zt_corners.png \
		--note "$(DATASHEET_NOTE)"

# drawn core, GDS and Magic extraction
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds/tia_core.gds

extract: layout
	signoff extract signoff/tia_core.toml tia_core
	signoff sim signoff/tia_core.toml core_ac --corner $(CORNER)
	signoff sim $(CONFIG) ac --corner $(CORNER)

picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/tia_core.gds -rd png=doc/core_layout.png

# library tests, the drawn core, then every sign-off check
test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run signoff/tia_core.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
