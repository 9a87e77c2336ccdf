YOSYS ?= yosys
PYTHON ?= python3

STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD = build

export TMPDIR = /tmp

.PHONY: all clean

all: $(BUILD)/rf_ctrl.spice

# LOGIC
$(BUILD)/sg13g2_stdcell.v: scripts/kit_cells.py $(CELL_SPICE) $(LIBERTY)
	@mkdir -p $(BUILD)
	$(PYTHON) scripts/kit_cells.py $(CELL_SPICE) $(LIBERTY) $@

$(BUILD)/rf_ctrl.spice: rtl/rf_ctrl.sv scripts/rf_ctrl.tcl $(BUILD)/sg13g2_stdcell.v
	LIBERTY=$(LIBERTY) CELL_STUBS=$(BUILD)/sg13g2_stdcell.v NETLIST=$@ \
		$(YOSYS) -q -l $(BUILD)/rf_ctrl.log -c scripts/rf_ctrl.tcl

clean:
	rm -rf $(BUILD)
