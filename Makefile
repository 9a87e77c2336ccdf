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

.PHONY: all clean netlists benches test rules plot check saglitch energy-split func-ss-fast dr3-fault yield-1v08 capture crossings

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

# A copy whose CE latch ignores RST_N must fail the logic bench.
logic-fault:
	rm -rf $(BUILD)/logic_fault && mkdir -p $(BUILD)/logic_fault
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(BUILD)/logic_fault
	cd $(BUILD)/logic_fault && patch -p1 < tests/faults/ctrl_ce_ignores_reset.patch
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

# The read-yield slice at 1.08 V: ss with either timing, and sf and fs with fast timing.
YIELD_SAMPLES ?= 200
YIELD_SKEW_SAMPLES ?= 50
yield-1v08:
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield --corner ss --at vdd=1.08 --at tsel=0,1 --at temp=-40,105 \
		--samples $(YIELD_SAMPLES) -j $(JOBS) --out $(BUILD)/yield_1v08/ss
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield --corner sf,fs --at vdd=1.08 --at tsel=1 --at temp=-40,105 \
		--samples $(YIELD_SKEW_SAMPLES) -j $(JOBS) --out $(BUILD)/yield_1v08/skew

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

# DATASHEET
# Sweeps and short runs behind the datasheet's plots, each into a folder of its own under build/runs.
# `make datasheet` draws every plot again from the recorded runs and starts no simulation.
RUNS = $(BUILD)/runs
JOBS ?= 3
DATASHEET_CONFIG = benches/datasheet.toml

# The corners keep their own temperatures, which the access rows would otherwise replace by -40 and 105 C.
# A sweep is sweep-BENCH-TIMING-CORNER, for example sweep-access-slow-tt, into build/runs/access_slow_tt.
# signoff sim holds every point to the rows' limits, so a sweep whose energy passes 2 pJ at 1.32 V exits 1
# with every run recorded. Run them with make -k, and let the plot check that each run printed its figure.
TEMP_ss = -40
TEMP_tt = 25
TEMP_ff = 105
TSEL_slow = 0
TSEL_fast = 1
VDD_slow ?= 0.9,1.08,1.2,1.32
# Fast timing is not used below 1.08 V.
VDD_fast ?= 1.08,1.2,1.32

SWEEPS = $(foreach bench,access energy,$(foreach timing,slow fast,$(foreach corner,ss tt ff,sweep-$(bench)-$(timing)-$(corner))))
.PHONY: sweeps $(SWEEPS) leak-temp butterfly recovery-slow recovery-fast flip-worth datasheet
sweeps: $(SWEEPS)

sweep_word = $(word $(2),$(subst -, ,$(1)))
$(SWEEPS): sweep-%: all
	$(SIGNOFF) sim $(CONFIG) $(call sweep_word,$*,1) --corner $(call sweep_word,$*,3) \
		--at temp=$(TEMP_$(call sweep_word,$*,3)) --at vdd=$(VDD_$(call sweep_word,$*,2)) \
		--at tsel=$(TSEL_$(call sweep_word,$*,2)) -j $(JOBS) --out $(RUNS)/$(subst -,_,$*)

# Standby leakage against temperature at ff, 1.32 V and at tt, 1.2 V.
LEAK_TEMPS ?= -40,0,25,55,85,105
leak-temp: all
	$(SIGNOFF) sim $(CONFIG) leak --corner ff --at vdd=1.32 --at temp=$(LEAK_TEMPS) -j $(JOBS) --out $(RUNS)/leak_ff
	$(SIGNOFF) sim $(CONFIG) leak --corner tt --at vdd=1.2 --at temp=$(LEAK_TEMPS) -j $(JOBS) --out $(RUNS)/leak_tt

# The nominal cell at the corner of the least read SNM.
butterfly:
	$(SIGNOFF) sim $(DATASHEET_CONFIG) butterfly --corner ff --at vdd=0.9 --out $(RUNS)/butterfly

# RST_N rising RECOVERY before the clock edge of a write and of a read, at the slow corner of each timing.
RECOVERY ?= 0.1n,0.2n,0.4n
RECOVERY_RUN ?= 1
recovery-slow: all
	$(SIGNOFF) sim $(DATASHEET_CONFIG) recovery --corner ss --at vdd=0.9 --at tsel=0 --at recovery=$(RECOVERY) -j $(JOBS) \
		--out $(RUNS)/recovery_slow_$(RECOVERY_RUN)

recovery-fast: all
	$(SIGNOFF) sim $(DATASHEET_CONFIG) recovery --corner ss --at vdd=1.08 --at tsel=1 --at recovery=$(RECOVERY) -j $(JOBS) \
		--out $(RUNS)/recovery_fast_$(RECOVERY_RUN)

# The flipping's worth: a synthetic trace through the model in Icarus, every cell's share of time at 1.
FLIP_RUN = $(RUNS)/flip_worth
IVERILOG ?= iverilog
VVP ?= vvp
flip-worth:
	rm -rf $(FLIP_RUN) && mkdir -p $(FLIP_RUN)
	$(PYTHON) scripts/gen_trace.py --out $(FLIP_RUN)/trace.txt > $(FLIP_RUN)/trace.log && cat $(FLIP_RUN)/trace.log
	cp $(MODEL_PARAMS) $(FLIP_RUN)/rf16x16_params.svh
	$(IVERILOG) -g2012 -s flip_worth_tb -I $(FLIP_RUN) -o $(FLIP_RUN)/flip_worth.vvp benches/flip_worth_tb.sv $(MODEL_SOURCES)
	$(VVP) -n $(FLIP_RUN)/flip_worth.vvp +trace=$(FLIP_RUN)/trace.txt +result=$(FLIP_RUN)/cells.txt > $(FLIP_RUN)/vvp.log
	$(PYTHON) scripts/flip_worth.py $(FLIP_RUN) > $(FLIP_RUN)/summary.txt && cat $(FLIP_RUN)/summary.txt

# The plots of doc/datasheet.md, from the recorded runs named here.
SIGNOFF_RUN = $(RUNS)/signoff_58758d4
ACCESS_RUNS = $(foreach timing,slow fast,$(foreach corner,ss tt ff,$(RUNS)/access_$(timing)_$(corner))) \
	$(RUNS)/sweep_slow $(SIGNOFF_RUN)
# Energy with fast timing at ss, 1.32 V was run on its own, after the ss sweep.
ENERGY_RUNS = $(foreach corner,ss tt ff,$(RUNS)/energy_slow_$(corner)) $(foreach corner,ss tt ff,$(RUNS)/energy_fast_$(corner)) \
	$(RUNS)/energy_fast_ss_1v32 $(SIGNOFF_RUN)
datasheet: plot
	$(PYTHON) -m pip install -q matplotlib==3.11.2
	$(PYTHON) scripts/datasheet_plots.py sweep --access $(ACCESS_RUNS) --energy $(ENERGY_RUNS) --out doc/access_energy.png
	$(PYTHON) scripts/datasheet_plots.py leakage $(RUNS)/leak_ff $(RUNS)/leak_tt --out doc/leakage.png
	$(PYTHON) scripts/datasheet_plots.py margins $(SIGNOFF_RUN) --out doc/cell_margins.png
	$(PYTHON) scripts/datasheet_plots.py butterfly $(RUNS)/butterfly --out doc/butterfly.png
	$(PYTHON) scripts/datasheet_plots.py flip $(FLIP_RUN) --out doc/flip_worth.png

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
