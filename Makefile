# twinpair: build and test targets.
#   make tt         the main job: the whole stage at typical (power-up, calibration, gain)
#   make test       the project's tests: Python measurement tests and the SAR smoke test
#   make signoff    signoff run on each configuration in signoff/ (what CI runs)
#   make sar        compile rtl/sar_cal.sv (with the kit's clock-gate model) for ngspice's d_cosim
#   make sar-smoke  Icarus reset check, then the d_cosim smoke deck in plain ngspice
#   make gmid       the kit gm/Id sweep of the unit fingers at the nine points (docs/design.md)

PDK_ROOT ?= /opt/pdk
# This IP is on IHP SG13G2, whatever PDK the shell names.
PDK      := ihp-sg13g2
STDCELL_V = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# The kit cells the logic instantiates (rtl/sar_cal.sv: its clock gate). Only these, with the
# primitives they use, are compiled: the whole library makes iverilog print several hundred
# "sorry: ifnone ..." lines for timing paths of cells the design never uses.
KIT_CELLS = sg13g2_lgcp_1
KIT_V     = build/sar/kit_cells.v
IVERILOG  = iverilog -g2012
SAR_RTL   = rtl/sar_cal.sv

.PHONY: tt test signoff sar sar-smoke gmid

PYTHON ?= python3

tt: sar
	signoff sim signoff/amp.toml func --corner tt

test: sar-smoke
	$(PYTHON) -m pytest -q tests

signoff: sar
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

gmid:
	$(PYTHON) tools/gmid.py

sar: build/sar/sar_cal.vvp

$(KIT_V): tools/kit_cells.py
	mkdir -p $(@D)
	$(PYTHON) tools/kit_cells.py $@ $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v $(KIT_CELLS)

build/sar/sar_cal.vvp: $(SAR_RTL) $(KIT_V)
	mkdir -p $(@D)
	$(IVERILOG) -s sar_cal -o $@ $(SAR_RTL) $(KIT_V)

build/sar/sar_reset_tb.vvp: tests/cases/sar_reset_tb.sv $(SAR_RTL) $(KIT_V)
	mkdir -p $(@D)
	$(IVERILOG) -s sar_reset_tb -o $@ $^

SMOKE = build/sar-smoke
sar-smoke: sar build/sar/sar_reset_tb.vvp
	vvp -n build/sar/sar_reset_tb.vvp
	rm -rf $(SMOKE) && mkdir -p $(SMOKE)
	sed 's|$$ROOT|$(CURDIR)|g' benches/sar_harness.inc > $(SMOKE)/sar_harness.inc
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(SMOKE)/.spiceinit
	echo 'set num_threads=1' >> $(SMOKE)/.spiceinit
	cd $(SMOKE) && ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) \
	  ngspice -b $(CURDIR)/tests/cases/sar_smoke.sp -o sar_smoke.log
	grep '^sar_smoke' $(SMOKE)/sar_smoke.log
	grep -q '^sar_smoke.result = 1' $(SMOKE)/sar_smoke.log
