YOSYS ?= yosys
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/rf16x16.toml

STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice

BUILD = build
# More --at settings for the func runs below, such as a hold time under study
FUNC_AT ?=

export TMPDIR = /tmp

.PHONY: all clean netlists benches test check saglitch energy-split func-ss-fast dr3-fault crossings

all: $(BUILD)/rf_ctrl.spice

# LOGIC
$(BUILD)/sg13g2_stdcell.v: scripts/kit_cells.py $(CELL_SPICE) $(LIBERTY)
	@mkdir -p $(BUILD)
	$(PYTHON) scripts/kit_cells.py $(CELL_SPICE) $(LIBERTY) $@

$(BUILD)/rf_ctrl.spice: rtl/rf_ctrl.sv scripts/rf_ctrl.tcl $(BUILD)/sg13g2_stdcell.v
	LIBERTY=$(LIBERTY) CELL_STUBS=$(BUILD)/sg13g2_stdcell.v NETLIST=$@ \
		$(YOSYS) -q -l $(BUILD)/rf_ctrl.log -c scripts/rf_ctrl.tcl

# GENERATED NETLISTS AND BENCHES
netlists:
	$(PYTHON) scripts/gen_netlists.py --out cells

benches:
	$(PYTHON) scripts/gen_benches.py --out benches

test: all
	$(PYTHON) -m pytest -q tests

# The sign-off of every configuration, with the open items printed first.
check: test
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep .
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# RUNS OUTSIDE THE SIGN-OFF
saglitch:
	$(SIGNOFF) sim $(CONFIG) saglitch --corner ss,sf --out $(BUILD)/saglitch

energy-split: all
	$(SIGNOFF) sim $(CONFIG) energy_groups --corner tt --at tsel=0,1 --out $(BUILD)/energy_split

func-ss-fast: all
	$(SIGNOFF) sim $(CONFIG) func --corner ss --at vdd=1.08 --at tsel=1 $(FUNC_AT) --out $(BUILD)/func_ss_fast

# A copy whose critical column cannot write 0 must fail func.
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
	crossing-leak-clkhigh

.PHONY: $(CROSSINGS)
crossings: $(CROSSINGS)

crossing-ff-0v9: all
	$(SIGNOFF) sim $(CONFIG) access --corner ff --at vdd=0.9 --at temp=105 --at tsel=0 --out $(BUILD)/crossings/ff_0v9

crossing-ff-fast: all
	$(SIGNOFF) sim $(CONFIG) access --corner ff --at vdd=1.32 --at tsel=1 --out $(BUILD)/crossings/ff_fast

crossing-ss-fast crossing-sf-fast crossing-fs-fast: crossing-%-fast: all
	$(SIGNOFF) sim $(CONFIG) access --corner $* --at vdd=1.08 --at temp=-40,105 --at tsel=1 --out $(BUILD)/crossings/$*_fast

# Slow timing at ss, 1.08 V runs at a 10 ns cycle, shorter than its datasheet cycle.
crossing-ss-slow: all
	$(SIGNOFF) sim $(CONFIG) access --corner ss --at vdd=1.08 --at temp=105 --at tsel=0 --at period=10n --out $(BUILD)/crossings/ss_slow

crossing-leak-clkhigh: all
	$(SIGNOFF) sim $(CONFIG) leak_clkhigh --corner ff --at vdd=1.32 --at temp=105 --out $(BUILD)/crossings/leak_clkhigh

clean:
	rm -rf $(BUILD)
