YOSYS ?= yosys
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/rf16x16.toml

STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD = build
SIMFLAGS ?=
# More --at settings for the func runs below, such as a hold time under study
FUNC_AT ?=

export TMPDIR = /tmp

.PHONY: all clean netlists benches test rules plot check saglitch energy-split func-ss-fast dr3-fault yield-fast capture crossings

all: $(BUILD)/rf_ctrl.spice $(BUILD)/gds/rf_col.gds

# LAYOUT
KLAYOUT ?= klayout
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

$(BUILD)/gds/rf_col.gds: layout/rf_col.py cells/rf_col.spice cells/rf_cell.spice cells/rf_half.spice cells/rf_pre.spice \
		cells/rf_wdrv.spice cells/rf_sa.spice cells/rf_xor.spice
	@mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/rf_col.py -rd out=$@

# LOGIC
$(BUILD)/sg13g2_stdcell.v: scripts/kit_cells.py $(CELL_SPICE) $(LIBERTY)
	@mkdir -p $(BUILD)
	$(PYTHON) scripts/kit_cells.py $(CELL_SPICE) $(LIBERTY) $@

$(BUILD)/rf_ctrl.spice: rtl/rf_ctrl.sv scripts/rf_ctrl.tcl $(BUILD)/sg13g2_stdcell.v
	LIBERTY=$(LIBERTY) CELL_STUBS=$(BUILD)/sg13g2_stdcell.v NETLIST=$@ \
		$(YOSYS) -q -l $(BUILD)/rf_ctrl.log -c scripts/rf_ctrl.tcl

# LOGIC BENCH AND FLOW
.PHONY: logic flow logic-fault

logic:
	$(PYTHON) scripts/logic_bench.py --work $(BUILD)/logic

flow:
	$(PYTHON) scripts/flow.py --work $(BUILD)/flow

# A copy whose reset also clears the address latches must fail the logic bench.
logic-fault:
	rm -rf $(BUILD)/logic_fault && mkdir -p $(BUILD)/logic_fault
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(BUILD)/logic_fault
	cd $(BUILD)/logic_fault && patch -p1 < tests/faults/ctrl_reset_clears_address.patch
	cd $(BUILD)/logic_fault && $(PYTHON) scripts/logic_bench.py --work run | tee bench.log
	grep -Eq '^failures = [0-9]+$$' $(BUILD)/logic_fault/bench.log
	! grep -Eq '^failures = 0$$' $(BUILD)/logic_fault/bench.log

# The picture of the column for the datasheet, committed as doc/rf_col.png.
plot: $(BUILD)/gds/rf_col.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot_col.py -rd gds=$< -rd png=doc/rf_col.png

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/gen_netlists.py --out cells

benches:
	$(PYTHON) scripts/gen_benches.py --out benches

test: all
	$(PYTHON) -m pytest -q tests

# The project's own measure of LU.b and the wide-metal spaces on the drawn column.
rules: $(BUILD)/gds/rf_col.gds
	$(PYTHON) scripts/rule_check.py $<

# The sign-off of every configuration, with the open items printed first. The macro signs off
# last, so that its verdict is the last line of the log.
CONFIGS = $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)
check: test
	$(MAKE) --no-print-directory rules
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep .
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# RUNS OUTSIDE THE SIGN-OFF
saglitch:
	$(SIGNOFF) sim $(CONFIG) saglitch --corner ss,sf --out $(BUILD)/saglitch

energy-split: all
	$(SIGNOFF) sim $(CONFIG) energy_groups --corner tt --at tsel=0,1 --out $(BUILD)/energy_split

# The read-yield slice with fast timing at the corners that bound it. YIELD_SAMPLES=50 gives a quicker look.
YIELD_SAMPLES ?= 200
yield-fast:
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield --corner ss,sf,fs --at vdd=1.08 --at tsel=1 --at temp=-40,105 \
		--samples $(YIELD_SAMPLES) --out $(BUILD)/yield_fast

# Hold and setup of the capture latches at every corner and where the hold is worst.
capture: all
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) capture --corner tt,ss,ff,sf,fs --samples 0 --out $(BUILD)/capture
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) capture --corner ff,sf --at vdd=1.32 --at temp=-40 --samples 0 \
		--out $(BUILD)/capture_cold
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) capture --corner ss --at vdd=1.08 --at temp=-40,105 --samples 0 \
		--out $(BUILD)/capture_ss

func-ss-fast: all
	$(SIGNOFF) sim $(CONFIG) func --corner ss --at vdd=1.08 --at tsel=1 $(FUNC_AT) --out $(BUILD)/func_ss_fast

# A copy whose schematic data columns cannot write 0 must fail func.
dr3-fault:
	rm -rf $(BUILD)/dr3 && mkdir -p $(BUILD)/dr3
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(BUILD)/dr3
	cd $(BUILD)/dr3 && patch -p1 < tests/faults/wdrv_bl_open.patch && $(MAKE) all
	cd $(BUILD)/dr3 && $(SIGNOFF) sim $(CONFIG) func --corner tt --at tsel=1 $(FUNC_AT) | tee func.log
	! grep -Eq 'fail_bits=0([^0-9.]|$$)' $(BUILD)/dr3/func.log
	grep -Eq 'fail_bits=[0-9]' $(BUILD)/dr3/func.log

# CROSSINGS
# The corners of the specification's ranges that the sign-off does not reach, each on the access bench,
# which is the shortest whole-macro run. Each is a target of its own, so make -j3 runs three at a time.
CROSSINGS = crossing-ff-0v9 crossing-ff-fast crossing-ss-fast crossing-sf-fast crossing-fs-fast crossing-ss-slow \
	crossing-leak-clkhigh crossing-yield crossing-write func-ss-fast

.PHONY: $(CROSSINGS)
crossings: $(CROSSINGS)

crossing-ff-0v9: all
	$(SIGNOFF) sim $(CONFIG) access --corner ff --at vdd=0.9 --at temp=105 --at tsel=0 --out $(BUILD)/crossings/ff_0v9

crossing-ff-fast: all
	$(SIGNOFF) sim $(CONFIG) access --corner ff --at vdd=1.32 --at tsel=1 --out $(BUILD)/crossings/ff_fast

crossing-ss-fast crossing-sf-fast crossing-fs-fast: crossing-%-fast: all
	$(SIGNOFF) sim $(CONFIG) access --corner $* --at vdd=1.08 --at temp=-40,105 --at tsel=1 --out $(BUILD)/crossings/$*_fast

# Slow timing at ss, 1.08 V runs at its datasheet cycle and at a 10 ns cycle.
crossing-ss-slow: all
	$(SIGNOFF) sim $(CONFIG) access --corner ss --at vdd=1.08 --at temp=105 --at tsel=0 --at period=12n,10n \
		--out $(BUILD)/crossings/ss_slow

# The chain is sized at ss, so the read-yield slice runs at sf and fs as well, at both temperatures,
# with 25 samples each (about 50 CPU seconds a sample).
crossing-yield: all
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield --corner sf,fs --at vdd=0.9 --at tsel=0 --samples 25 \
		--out $(BUILD)/crossings/yield

crossing-write: all
	$(SIGNOFF) sim $(CONFIG) write --corner sf --at vdd=0.9 --at temp=105 --samples 200 --out $(BUILD)/crossings/write

crossing-leak-clkhigh: all
	$(SIGNOFF) sim $(CONFIG) leak_clkhigh --corner ff --at vdd=1.32 --at temp=105 --out $(BUILD)/crossings/leak_clkhigh

clean:
	rm -rf $(BUILD)

# MODEL
.PHONY: model-smoke sedly-fault

MODEL_SOURCES = $(wildcard model/*.sv) rtl/rf_ctrl.sv
MODEL_PARAMS ?= model/rf16x16_params_tt.svh

model-smoke:
	@mkdir -p $(BUILD)/model
	cp $(MODEL_PARAMS) $(BUILD)/model/rf16x16_params.svh
	iverilog -g2012 -I $(BUILD)/model -o $(BUILD)/model/smoke.vvp model/tb/smoke_tb.sv $(MODEL_SOURCES)
	vvp -n $(BUILD)/model/smoke.vvp | tee $(BUILD)/model/smoke.log
	grep -q '^model smoke: 0 failures' $(BUILD)/model/smoke.log

# A copy whose rf_sedly has the slow NAND's lower NMOS on TSEL must fail read_energy.
sedly-fault:
	rm -rf $(BUILD)/sedly_fault && mkdir -p $(BUILD)/sedly_fault
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(BUILD)/sedly_fault
	cd $(BUILD)/sedly_fault && patch -p1 < tests/faults/sedly_nand_gate_on_tsel.patch && $(MAKE) all
	cd $(BUILD)/sedly_fault && $(SIGNOFF) sim $(CONFIG) energy --corner tt --at tsel=0,1 -j 2 | tee energy.log
	grep -Eq 'row read_energy, (missed|not measured)' $(BUILD)/sedly_fault/energy.log
