KIT ?= sky130
BUILD := build/$(KIT)
VENV ?= $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
export PYTHON

SOURCES := $(wildcard ardent_sizer/*.py ardent_sizer/*/*.py)

.PHONY: all tables size build signoff guard_ring antenna equation_one ripple test pytest pending variants clean

all: signoff

# ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet "klayout>=0.28" "numpy>=1.24" "scipy>=1.10" "pytest>=7"
	touch $@

# GM/ID TABLES
# The decks of one kit run two at once, and the command prints the time of each and of the sweep.
TABLE_SOURCES := ardent_sizer/gmid.py ardent_sizer/spice.py ardent_sizer/spec.py ardent_sizer/diode.py \
	ardent_sizer/kits/__init__.py ardent_sizer/kits/$(KIT).py signoff/predistorter_$(KIT).limits.toml

tables: $(BUILD)/gmid/tables.json

$(BUILD)/gmid/tables.json: $(TABLE_SOURCES) | $(PYTHON)
	$(PYTHON) -m ardent_sizer gmid $(KIT) --out $(BUILD) --jobs 2

# SIZING
size: $(BUILD)/sizes.json

$(BUILD)/sizes.json: spec/$(KIT).toml benches/tran.sp benches/single_tone.inc $(SOURCES) $(BUILD)/gmid/tables.json | $(PYTHON)
	$(PYTHON) -m ardent_sizer size $(KIT)

# BUILD
# The build fails after pd_network while sizes.json holds no buffer table.
CELLS := pd_network pd_buffer predistorter
build: $(BUILD)/predistorter.gds

$(foreach cell,$(CELLS),$(BUILD)/$(cell).gds $(BUILD)/$(cell).spice) $(BUILD)/predistorter.lef &: $(BUILD)/sizes.json spec/$(KIT).toml $(SOURCES) | $(PYTHON)
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m ardent_sizer build $(KIT)

$(PYTHON):
	$(MAKE) $(VENV)/.installed

# SIGNOFF
signoff: build
	signoff run signoff/predistorter_$(KIT).toml

# GUARD RING
guard_ring: | $(PYTHON)
	$(PYTHON) -m ardent_sizer guard-ring $(KIT) $(BUILD)/pd_buffer.gds --cell pd_buffer \
		--report $(BUILD)/guard_ring_pd_buffer.txt
	$(PYTHON) -m ardent_sizer guard-ring $(KIT) $(BUILD)/predistorter.gds --cell predistorter \
		--report $(BUILD)/guard_ring_predistorter.txt

# EQUATION (1) AGAINST .AC
# The cj_cb_swap fault runs this, so that it takes the Python that the build used.
equation_one: | $(PYTHON)
	$(PYTHON) -m pytest -q tests/test_model.py -k equation_one_against_ac

# ANTENNA RULES
# pd_network holds no gate, which the first line proves rather than skips.
antenna: | $(PYTHON)
	$(PYTHON) -m ardent_sizer antenna $(KIT) $(BUILD)/pd_network.gds --cell pd_network --no-gate \
		--report $(BUILD)/antenna_pd_network.txt
	$(PYTHON) -m ardent_sizer antenna $(KIT) $(BUILD)/pd_buffer.gds --cell pd_buffer \
		--report $(BUILD)/antenna_pd_buffer.txt
	$(PYTHON) -m ardent_sizer antenna $(KIT) $(BUILD)/predistorter.gds --cell predistorter \
		--report $(BUILD)/antenna_predistorter.txt

# SUPPLY RIPPLE
# Outside CI: signoff extracts the top cell alone, and the sidebands predicted in sizes.json are
# held against a .tran of that netlist at tt and ss_hot with VREF 1.5 V, two runs at once.
ripple: build | $(PYTHON)
	signoff run signoff/predistorter_$(KIT).toml --only pex
	$(PYTHON) -m ardent_sizer ripple $(KIT) --check build/signoff/predistorter_$(KIT)/netlists/predistorter.spice

# VARIANTS
# Outside CI: the default specification and each one in tests/cases/variants, built and signed
# off in a copy of its own under build/variants, two at once.
variants: | $(PYTHON)
	$(PYTHON) studies/variants/run.py --jobs 2

# TESTS
pytest: | $(PYTHON)
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Each stage prints its time, so CI's log holds the budget.
define timed
start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
echo "==> stage '$(1)' took $$(( $$(date +%s) - start )) s"; exit $$status
endef

test:
	@$(call timed,tables)
	@$(call timed,tables KIT=sg13g2)
	@$(call timed,build)
	@$(call timed,guard_ring)
	@$(call timed,antenna)
	@$(call timed,pytest)
	@$(call timed,signoff)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
