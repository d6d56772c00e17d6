# rowtest block, run from the repository root
ROWTEST := blocks/rowtest
WORK_HOME := build/rowtest
CLSENSE_LIB ?= lib/clsense_typ_1p20V_25C.lib
NUM_CORES ?= 2

# KLayout and Yosys write their settings under HOME, so the flow gets one of
# its own in the build folder.
export HOME := $(abspath $(WORK_HOME))/home

ORFS := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(ROWTEST)/config.mk WORK_HOME=$(WORK_HOME) \
	CLSENSE_LIB=$(CLSENSE_LIB) NUM_CORES=$(NUM_CORES)

.PHONY: all clean

# The whole log goes to flow.log, and only its last lines are printed.
all: $(CLSENSE_LIB)
	@mkdir -p $(WORK_HOME)
	@start=$$(date +%s); $(ORFS) finish > $(WORK_HOME)/flow.log 2>&1; status=$$?; \
	tail -n 24 $(WORK_HOME)/flow.log; \
	echo "time rowtest: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(WORK_HOME)
