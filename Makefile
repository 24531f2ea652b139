PYTHON ?= python3
KITS_BUILT = sky130 sg13g2
CONFIGS = prims-sky130 prims-sg13g2 ota-sky130 lf7-sky130 lf7-sky130-crossings lf7-sg13g2
CORNERS = tt,ss_cold_low,ss_cold_high,ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low,ff_hot_high

# How far a row of the unit OTA moves over the corners from its tt value (deg, or % with --relative).
SPREAD = $(PYTHON) -m kutla.lf7.otameasure spread build/signoff/ota-sky130/spec/values.csv --corners $(CORNERS) \
	--around tt --pending signoff/pending

.PHONY: all setup build schematics signoff klvs study pytest test clean

all: setup build signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

build: setup schematics
	for kit in $(KITS_BUILT); do $(PYTHON) -m kutla.cli prim sweep --kit $$kit || exit 1; done
	$(PYTHON) -m kutla.cli lf7 ota --kit sky130
	$(PYTHON) -m kutla.cli lf7 cells --kit sky130

# xschem netlists of the drawn schematics, checked for their .subckt line because xschem can exit 0 on errors.
# The filter's netlist is also compared with the structure table.
schematics: setup
	$(PYTHON) -m kutla.lf7.otanet cells/lf7_ota.sch --out build/cells
	$(PYTHON) -m kutla.lf7.schematic cells/lf7.sch --out build/cells

# Loss, pole and C7-fault study on the ideal-gm filter, outside CI (about 30 s).
study: setup
	$(PYTHON) -m kutla.lf7.study all

# KLayout LVS of the SG13G2 sweep with the kit's own deck, which signoff does not run.
KLVS = $(PYTHON) -m kutla.klvs --list build/prim/sg13g2/sweep.txt

klvs: build
	$(KLVS)

# Every configuration runs even after one fails, so that CI prints all of them.
signoff: build
	@status=0; \
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; \
	$(PYTHON) -m kutla.pelgrom build/signoff/prims-sky130/report.json || status=1; \
	$(SPREAD) --row gm_phase --max 0.5 --key kutla:ota_gm_phase_spread || status=1; \
	$(SPREAD) --row port_c_in --relative --max 8 --key kutla:ota_port_c_in_move || status=1; \
	$(SPREAD) --row port_c_out --relative --max 8 --key kutla:ota_port_c_out_move || status=1; \
	for kit in $(KITS_BUILT); do $(PYTHON) -m kutla.ringcheck --list build/prim/$$kit/sweep.txt || status=1; done; \
	for cell in lf7_ota lf7_bank lf7_ibn lf7_l1 lf7_l2 lf7_l3 lf7_l4 lf7_l5 lf7_l6 lf7_l7; do $(PYTHON) -m kutla.ringcheck build/lf7/sky130/$$cell.gds || status=1; done; \
	{ $(KLVS); } || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pytest: setup
	$(PYTHON) -m pytest -q

test: pytest signoff

clean:
	rm -rf build
