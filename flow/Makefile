# DDC through the stock OpenROAD flow
FLOW_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
OUT       ?= $(FLOW_DIR)/../build/flow
NUM_CORES ?= 2
TARGET    ?= finish

# Run ORFS on the design configuration, with every result under OUT.
# Yosys's abc hangs with TERM unset or a long TMPDIR.
ORFS = env TMPDIR=/tmp TERM=$${TERM:-dumb} \
	$(MAKE) --no-print-directory -C $(FLOW_HOME) \
	DESIGN_CONFIG=$(FLOW_DIR)/config.mk WORK_HOME=$(abspath $(OUT)) NUM_CORES=$(NUM_CORES)

.PHONY: all clean

all:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	mkdir -p $(OUT)
	$(ORFS) $(TARGET)

clean:
	rm -rf $(OUT)/logs $(OUT)/objects $(OUT)/reports $(OUT)/results
