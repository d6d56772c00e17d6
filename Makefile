# clsense build
PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELLS := $(notdir $(wildcard cells/cl_*))
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
GDS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
BUILT_LEF := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
GENERATOR := clsense/layout.py clsense/spice.py clsense/layers.py tech/row.json
CHARACTERISER := clsense/characterise.py clsense/measure.py clsense/liberty.py
CONFIG := signoff/clsense.toml signoff/clsense.limits.toml
STUDY := clsense/threshold.py studies/vth/study.toml
SATIM := clsense/satim.py studies/satim/study.toml cells/cl_satim_1/plan.py cells/cl_satim_1/cl_satim_1.spice
TYPICAL_LIB := lib/clsense_typ_1p20V_25C.lib
BUILT_MODELS := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
JOBS ?= $(shell nproc)
PIN_ACCESS := $(PYTHON) blocks/pin_access/pin_access.py

.PHONY: all install build lef lib verilog vth satim pin_access pin_access_check unit signoff test clean
.SECONDEXPANSION:

all: install build

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: $(GDS) $(BUILT_LEF) build/lib/done $(BUILT_MODELS) build/vth/done build/satim/done build/rowtest/done

tech/row.json: clsense/kit.py
	$(PYTHON) -m clsense.kit --gds $(KIT_CELLS)/gds/sg13g2_stdcell.gds --lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef --out $@

build/devices/done: $(SCHEMATICS) clsense/devices.py clsense/spice.py
	$(PYTHON) -m clsense.devices --out build/devices $(SCHEMATICS)
	touch $@

build/gds/%.gds: cells/%/plan.py cells/%/$$*.spice build/devices/done $(GENERATOR)
	$(PYTHON) -m clsense.layout --out build/gds $*

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v clsense/lef.py
	@mkdir -p build/lef
	$(PYTHON) -m clsense.lef --gds $< --verilog cells/$*/$*.v --cell $* --out $@

build/extracted/done: $(GDS) $(SCHEMATICS) $(CONFIG)
	signoff extract signoff/clsense.toml
	touch $@

build/lib/done: build/extracted/done $(CHARACTERISER) $(CONFIG) cells/timing.toml $(wildcard cells/*/timing.toml) $(wildcard lef/cl_*.lef)
	@start=$$(date +%s); $(PYTHON) -m clsense.characterise --jobs $(JOBS) --out build/lib; status=$$?; \
	echo "time characterisation: $$(( $$(date +%s) - start )) s"; exit $$status
	touch $@

build/vth/done: build/extracted/done $(STUDY) $(CHARACTERISER) $(SCHEMATICS) $(wildcard cells/*/timing.toml) $(wildcard lef/cl_*.lef)
	$(PYTHON) -m clsense.threshold --jobs $(JOBS) --out build/vth
	touch $@

# The variants of cl_satim_1 share its devices, so build/devices serves them too.
build/satim/extracted: $(SATIM) $(GENERATOR) build/devices/done
	$(PYTHON) -m clsense.satim variants --out build/satim
	signoff extract build/satim/extract.toml
	touch $@

build/satim/done: build/satim/extracted $(CHARACTERISER) $(CONFIG) cells/timing.toml
	@start=$$(date +%s); $(PYTHON) -m clsense.satim run --jobs $(JOBS) --out build/satim; status=$$?; \
	echo "time satim study: $$(( $$(date +%s) - start )) s"; exit $$status
	touch $@

build/verilog/%.v: cells/$$*/$$*.v $(TYPICAL_LIB) clsense/verilog.py clsense/liberty.py
	$(PYTHON) -m clsense.verilog --lib $(TYPICAL_LIB) --out build/verilog $<

# The flow does not follow our views, so every change of one runs the block again from the start.
build/rowtest/done: $(GDS) $(wildcard lef/cl_*.lef) $(TYPICAL_LIB) $(wildcard blocks/rowtest/*)
	$(MAKE) --no-print-directory -f blocks/rowtest/Makefile clean all
	touch $@

# Copies the rebuilt abstracts over the committed ones, after a deliberate layout change.
lef: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

# Copies the rebuilt Liberty files over the committed ones, after a deliberate change of a cell or the characteriser.
lib: build/lib/done
	cp build/lib/clsense_*.lib lib/

# Writes the specify blocks into the committed models, from the committed typical Liberty.
verilog: $(BUILT_MODELS)
	$(foreach cell,$(CELLS),cp build/verilog/$(cell).v cells/$(cell)/$(cell).v;)

# Runs the threshold study and copies its results over the committed ones.
vth: build/vth/done
	cp build/vth/result.toml build/vth/thresholds.rst studies/vth/

# Runs the satim legs study and copies its results over the committed ones. The plot stays in build/satim.
satim: build/satim/done
	cp build/satim/result.toml build/satim/legs.rst studies/satim/

# Rewrites the committed pin-access report, after a change of the LEF.
pin_access:
	$(PIN_ACCESS) --report blocks/pin_access/report.txt $(sort $(wildcard lef/cl_*.lef)) > /dev/null

pin_access_check:
	@start=$$(date +%s); $(PIN_ACCESS) --report build/pin_access/report.txt $(sort $(wildcard lef/cl_*.lef)) > /dev/null; \
	status=$$?; tail -n 6 build/pin_access/report.txt; \
	echo "time pin access: $$(( $$(date +%s) - start )) s"; exit $$status

unit:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "time unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: build
	@start=$$(date +%s); signoff run signoff/clsense.toml; status=$$?; \
	echo "time signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

test: build
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory pin_access_check
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
