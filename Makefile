# bamboo-tank build

PYTHON ?= python3
export PDK = ihp-sg13g2
KIT = $(PDK_ROOT)/$(PDK)
export KLAYOUT_PATH = $(KIT)/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

SPEC = specs/cdr_clock.toml
# Bench figures that the sizing is calibrated on, the sizing whose core they ran and that core's
# extracted wiring, those of the core of commit 110d900
CALIBRATION = --calibrate tests/cases/prediction/bands_values.csv \
	--benched tests/cases/prediction/sizing.json \
	--benched-extracted tests/cases/prediction/wiring.json
# Wiring of the extracted core that the sizing takes, which make wiring writes from the layout
WIRING = design/wiring.json
SIZING = build/sizing.json
BANK_PARAMS = design/sizing.json
BANK_GDS = build/gds/vco_bank.gds
BANK_SCHEMATIC = build/xschem/vco_bank.sch
BANK_NETLIST = build/netlist/vco_bank.spice
CORE_GDS = build/gds/vco_core.gds
CORE_NETLIST = build/netlist/vco_core.spice
CORE_PNG = doc/vco_core_layout.png
CORE_EXTRACTED = build/extracted/vco_core.spice
CORE_FOLDED = build/extracted/vco_core_folded.spice
EMIT = $(PYTHON) -m bamboo_tank emit $(BANK_PARAMS) --out build/xschem --netlist $(CORE_NETLIST) --benches build/benches

.PHONY: all venv build layout netlist extracted wiring kit sizing bands emit views layout-view test signoff guard-ring \
	balance verify clean

all: build

# Package and its tools in .venv, on a Python 3.11 that imports tkinter, as CACE does
venv:
	@python=$$(bash scripts/find_python.sh) && echo "venv: $$python" && $$python -m venv .venv && \
		.venv/bin/pip install --quiet --upgrade pip && .venv/bin/pip install --quiet -e .

build: layout netlist extracted kit sizing bands emit

# Bank and core layouts
layout: $(BANK_GDS) $(CORE_GDS)

# The kit's PCell library writes its preprocessed modules into the temporary folder under
# fixed names, so each build gets its own, or two builds side by side read each other's.
$(BANK_GDS): $(BANK_PARAMS) layout/vco_bank.py layout/drawing.py bamboo_tank/params.py
	@mkdir -p $(dir $@) build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -rd params=$(BANK_PARAMS) -rd out=$@ -r layout/vco_bank.py

# The core is drawn from its netlist, which emit writes from the same sizing
$(CORE_GDS): $(BANK_PARAMS) $(BANK_GDS) $(CORE_NETLIST) layout/vco_core.py layout/drawing.py
	@mkdir -p $(dir $@) build/tmp/core
	TMPDIR=$(CURDIR)/build/tmp/core klayout -zz -rd sizing=$(BANK_PARAMS) -rd netlist=$(CORE_NETLIST) \
		-rd bank=$(BANK_GDS) -rd out=$@ -r layout/vco_core.py

$(CORE_NETLIST): $(BANK_PARAMS)
	$(EMIT)

# Extracted core for the benches, with each set of equal parallel fingers folded into one
# instance, as the benches would otherwise run one model for every finger
extracted: $(CORE_FOLDED)

$(CORE_FOLDED): $(CORE_GDS) $(BANK_GDS) $(CORE_NETLIST) $(BANK_NETLIST) bamboo_tank/fingers.py
	signoff extract signoff/vco_core.toml vco_core -D folded=
	$(PYTHON) -m bamboo_tank.fingers $(CORE_EXTRACTED) --out $@

# Committed wiring of the extracted core, one round of the loop from layout back to sizing
wiring: $(CORE_FOLDED)
	$(PYTHON) -m bamboo_tank.extracted $(CORE_EXTRACTED) --out $(WIRING)

# Own check of the tank's balance on the extracted core
balance: $(CORE_FOLDED)
	$(PYTHON) -m bamboo_tank.balance $(CORE_EXTRACTED)

# Bank schematic and netlist
netlist: $(BANK_NETLIST)

$(BANK_NETLIST): $(BANK_PARAMS) bamboo_tank/bank.py bamboo_tank/templates/vco_bank.sch.j2
	$(PYTHON) -m bamboo_tank emit --bank $(BANK_PARAMS) --out $(BANK_SCHEMATIC) --netlist $@

# Kit tables
kit:
	$(PYTHON) -m bamboo_tank.kit --out build/kit

# Sizing over the corners
# size exits 1 when a row misses and writes its best point to --best. The build takes that
# point, so that signoff judges its core, and signoff/pending lists the rows that miss.
sizing: kit
	$(PYTHON) -m bamboo_tank size $(SPEC) $(CALIBRATION) --extracted $(WIRING) --out $(SIZING) --best $(SIZING) \
		|| [ $$? -eq 1 ]

bands: sizing
	$(PYTHON) -m bamboo_tank bands $(SIZING)

# Core schematic, netlist and benches
emit:
	$(EMIT)

# Committed copies of generated views
views: kit
	$(PYTHON) -m bamboo_tank size $(SPEC) $(CALIBRATION) --extracted $(WIRING) --out design/sizing.json \
		--best design/sizing.json || [ $$? -eq 1 ]
	$(PYTHON) -m bamboo_tank emit --bank $(BANK_PARAMS) --out design/vco_bank.sch
	$(PYTHON) -m bamboo_tank emit $(BANK_PARAMS) --out design

# Every prediction beside the extracted core's benches, at the corners and 40 mismatch samples
verify: $(CORE_FOLDED)
	$(PYTHON) -m bamboo_tank verify --corners tt,ff,ss --mc 40 --netlist $(CORE_FOLDED) $(BANK_PARAMS)

# Own layout checks
guard-ring: $(BANK_GDS) $(CORE_GDS)
	$(PYTHON) layout/check_guard_ring.py $(BANK_GDS) --cell vco_bank
	$(PYTHON) layout/check_guard_ring.py $(CORE_GDS) --cell vco_pair

# Committed picture of the core layout
layout-view: $(CORE_GDS)
	klayout -zz -rd gds=$(CORE_GDS) -rd out=$(CORE_PNG) -r layout/render_png.py

test: build
	$(PYTHON) -m pytest -s tests

signoff: build guard-ring
	@echo "signoff: the run takes about 80 CPU minutes, 20 to 25 minutes on 8 cores, and prints nothing while its spec and faults checks run"
	signoff run signoff/vco_core.toml

clean:
	rm -rf build
