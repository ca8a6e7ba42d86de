# twinpair: build and test targets.
#   make tt         the main job: the whole stage at typical (power-up, calibration, gain)
#   make test       the project's tests: Python measurement tests and the SAR smoke test
#   make signoff    signoff run on each configuration in signoff/ (what CI runs)
#   make sar        compile rtl/sar_cal.sv (with the kit cells it instantiates) for ngspice's d_cosim,
#                   and rtl/sar_chain.sv (three sar_cal behind one port list) for the chain's bench
#   make sar-smoke  Icarus reset check, then the d_cosim smoke deck in plain ngspice
#   make sar-tb     the SAR's self-checking bench around the stage's model (tb/sar_tb.sv), with
#                   the model's parameters from AMP_PARAMS (default model/params_tt.txt)
#   make sar-reset  the Icarus reset check alone (tests/cases/sar_reset_tb.sv)
#   make gmid       the kit gm/Id sweep of the unit fingers at the nine points (docs/design.md)
#   make layout     the drawn signal core: Magic runs layout/amp_core.tcl, then the rppd mend
#                   writes build/layout/amp_core.gds (signoff/amp_core.toml judges it); also the
#                   core's schematic without wire estimates for LVS (build/layout/lvs/) and the
#                   merged extraction that is simulated (build/layout/amp_core.spice)
#   make layout-png docs/amp_core_layout.png from that GDS (KLayout)
#   make flow       rtl/sar_cal.sv through the stock OpenROAD flow (flow/run.sh, outputs in
#                   build/flow/): route violations, setup and hold slack at slow and fast
#   make sar-gl     the flow again, then its final netlist as kit cells in SPICE
#                   (cells/sar_cal_gl.spice, tools/gl2spice.py), which the spur bench runs

PDK_ROOT ?= /opt/pdk
# This IP is on IHP SG13G2, whatever PDK the shell names.
PDK      := ihp-sg13g2
STDCELL_V = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# The kit cells the logic instantiates (rtl/sar_cal.sv: the clock pin's gate and the
# comparator's clock gate). Only these, with the primitives they use, are compiled: the whole
# library makes iverilog print several hundred "sorry: ifnone ..." lines for timing paths of
# cells the design never uses.
KIT_CELLS = sg13g2_and2_1 sg13g2_nor2_1
KIT_V     = build/sar/kit_cells.v
IVERILOG  = iverilog -g2012
SAR_RTL   = rtl/sar_cal.sv
CHAIN_RTL = rtl/sar_chain.sv

.PHONY: tt test signoff sar sar-smoke sar-tb sar-reset gmid layout layout-png flow

PYTHON ?= python3

tt: sar layout
	signoff sim signoff/amp.toml func --corner tt

test: sar-smoke
	$(PYTHON) -m pytest -q tests

signoff: sar layout
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || rc=1; \
	done; exit $$rc

gmid:
	$(PYTHON) tools/gmid.py

# The SAR logic through ORFS ($FLOW_HOME, platform ihp-sg13g2; flow/config.mk, flow/sar_cal.sdc),
# then its figures, one corner at a time in OpenSTA (flow/figures.py). signoff/amp.toml's sar_flow
# bench runs the same script.
flow:
	flow/run.sh

# The kit's Magic in batch, then the klayout module ($PYTHON_EXE has it) for the rppd mend.
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
LAYOUT    = build/layout

# The core's schematic as LVS compares it: cells/amp_core.spice, gm_pair.spice and tia.spice
# without their estimated wire loads (the cw* capacitors, which the extraction replaces and no
# layout can match). signoff/amp_core.toml names these copies as the core's schematic.
CORE_CELLS = amp_core gm_pair tia
CORE_LVS   = $(CORE_CELLS:%=$(LAYOUT)/lvs/%.spice)

layout: $(LAYOUT)/amp_core.gds $(CORE_LVS) $(LAYOUT)/amp_core.spice

# The extraction that is simulated (signoff/amp_core.toml names it as the core's `extracted`):
# Magic's flat extraction, C only, one device a finger, with the fingers merged into one device
# each (w the sum, ng the count, junction areas the sums) and the schematic's port order.
$(LAYOUT)/amp_core.spice: $(LAYOUT)/amp_core.gds layout/extract.tcl layout/merge_ext.py cells/amp_core.spice
	rm -rf $(LAYOUT)/ext && mkdir -p $(LAYOUT)/ext
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(LAYOUT)/ext/magic.log 2>&1 < /dev/null
	@if grep -q '^Error' $(LAYOUT)/ext/magic.log || [ ! -s $(LAYOUT)/ext/amp_core.spice ]; then \
	  grep -m 5 '^Error' $(LAYOUT)/ext/magic.log; echo "layout: extraction failed, see $(LAYOUT)/ext/magic.log"; exit 1; fi
	$(PYTHON) layout/merge_ext.py $(LAYOUT)/ext/amp_core.spice cells/amp_core.spice $@

$(LAYOUT)/lvs/%.spice: cells/%.spice
	mkdir -p $(@D)
	sed '/^[cC][wW][^ ]* /d' $< > $@

$(LAYOUT)/amp_core.gds: layout/amp_core.tcl layout/rppd_mend.py
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/amp_core_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/amp_core.tcl > $(LAYOUT)/magic.log 2>&1 < /dev/null
	@if grep -q '^Error\|not placed' $(LAYOUT)/magic.log || [ ! -s $(LAYOUT)/amp_core_magic.gds ]; then \
	  grep -m 5 '^Error\|not placed' $(LAYOUT)/magic.log; echo "layout: Magic failed, see $(LAYOUT)/magic.log"; exit 1; fi
	$(KLAYOUT_PY) layout/rppd_mend.py $(LAYOUT)/amp_core_magic.gds $@

layout-png: docs/amp_core_layout.png

docs/amp_core_layout.png: $(LAYOUT)/amp_core.gds layout/layout_png.py
	$(KLAYOUT_PY) layout/layout_png.py $< $@

sar: build/sar/sar_cal.vvp build/sar/sar_chain.vvp

# Rebuilt when the list changes (it is in this file).
$(KIT_V): tools/kit_cells.py Makefile
	mkdir -p $(@D)
	$(PYTHON) tools/kit_cells.py $@ $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v $(KIT_CELLS)

build/sar/sar_cal.vvp: $(SAR_RTL) $(KIT_V)
	mkdir -p $(@D)
	$(IVERILOG) -s sar_cal -o $@ $(SAR_RTL) $(KIT_V)

# The three stages' searches in one compiled module: one d_cosim instance a deck
build/sar/sar_chain.vvp: $(CHAIN_RTL) $(SAR_RTL) $(KIT_V)
	mkdir -p $(@D)
	$(IVERILOG) -s sar_chain -o $@ $^

build/sar/sar_reset_tb.vvp: tests/cases/sar_reset_tb.sv $(SAR_RTL) $(KIT_V)
	mkdir -p $(@D)
	$(IVERILOG) -s sar_reset_tb -o $@ $^

# The SAR's bench around the model: signoff/amp.toml runs `make sar-tb` (bench sar_tb), which
# prints failures = N and cal_time_ns = T. A missing parameter file stops it with $$fatal.
AMP_PARAMS ?= model/params_tt.txt
build/sar/sar_tb.vvp: tb/sar_tb.sv model/amp_model.sv $(SAR_RTL) $(KIT_V)
	mkdir -p $(@D)
	$(IVERILOG) -s sar_tb -o $@ $^

sar-tb: build/sar/sar_tb.vvp
	vvp -n build/sar/sar_tb.vvp +amp_params=$(AMP_PARAMS)

# The reset check: prints unknown_outputs = N (bench sar_reset of signoff/amp.toml); exits
# non-zero only when it cannot count (done never rose, so the window after done was not seen).
sar-reset: build/sar/sar_reset_tb.vvp
	vvp -n build/sar/sar_reset_tb.vvp

SMOKE = build/sar-smoke
sar-smoke: sar build/sar/sar_reset_tb.vvp
	vvp -n build/sar/sar_reset_tb.vvp | tee build/sar/sar_reset.log
	grep -q '^unknown_outputs = 0$$' build/sar/sar_reset.log
	grep -q '^clock_pulses_after_done = 0$$' build/sar/sar_reset.log
	rm -rf $(SMOKE) && mkdir -p $(SMOKE)
	sed 's|$$ROOT|$(CURDIR)|g' benches/sar_harness.inc > $(SMOKE)/sar_harness.inc
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(SMOKE)/.spiceinit
	echo 'set num_threads=1' >> $(SMOKE)/.spiceinit
	cd $(SMOKE) && ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) \
	  ngspice -b $(CURDIR)/tests/cases/sar_smoke.sp -o sar_smoke.log
	grep '^sar_smoke' $(SMOKE)/sar_smoke.log
	grep -q '^sar_smoke.result = 1' $(SMOKE)/sar_smoke.log

# ---- records outside CI (their figures stand in docs/design.md, each with its run) ----
#   make crossings    each block's shortest bench once at the crossings of records/crossings.toml,
#                     and the chain at tt, 27 C at 1.08 and 1.32 V (k and gain with supply)
#   make chain-seeds  the three-stage chain with ten mismatch seeds at slow (records/chain_seeds.toml)
#   make chain-cal    the three-stage chain calibrated by its own three SARs in sequence (one
#                     d_cosim instance, rtl/sar_chain.sv), ten mismatch seeds at slow
#                     (records/chain_cal.toml); each seed's figures in its run folder's post.log
#   make spur         the chain with each stage's SAR at transistor level (its gate-level
#                     netlist, cells/sar_cal_gl.spice): the lines after done with the host's
#                     clock running (bench spur) and held low (spur_stopped), records/spur.toml,
#                     at SPUR_CORNER (tt); the figures in each run folder's post.log
#   make noise-cal    stage 2 fed through stage 1 and calibrated by its search with seeded
#                     noise at the chain's input (records/noise_cal.toml, slow, nominal
#                     devices): at the chain's straps with the noise off and on (the codes must
#                     agree), and one decision a bit on the unfiltered path with the noise on
#                     (the contrast); the figures in each run folder's post.log
#   make chain-drift  the three-stage chain calibrated at 27 C by the trim search, codes held,
#                     then at -20 and 85 C (records/chain_drift.toml), ten mismatch seeds at tt and
#                     at slow; tools/chain_drift.py prints each figure's range over the seeds and
#                     the largest temperature step within the output's budget
.PHONY: crossings chain-seeds chain-cal sar-gl spur noise-cal chain-drift
# Nominal devices (--samples 0): one run a bench and crossing; comp then prints one offset, not sigma
CROSS_BENCHES = chain margins bw loop cmloop hd3 noise dac comp startup
crossings: sar layout
	@rc=0; for ct in slow_cold_hi:-20 fast_hot_lo:85 slow_bcs:-20 fast_wcs:85; do \
	  c=$${ct%%:*}; t=$${ct#*:}; \
	  signoff sim records/crossings.toml $(CROSS_BENCHES) --corner $$c --at temp=$$t \
	    --samples 0 --out build/crossings/$$c | tee build/crossings.$$c.log || rc=1; \
	done; \
	signoff sim signoff/amp.toml chain --corner tt --at temp=27 --at vdd=1.08,1.32 \
	  --out build/crossings/supply | tee build/crossings.supply.log || rc=1; \
	exit $$rc

chain-seeds: sar layout
	signoff sim records/chain_seeds.toml chain --corner slow --samples 10 --out build/chain-seeds \
	  | tee build/chain-seeds.log

# Three ngspice runs at a time (-j 3), one thread each (the deck sets num_threads=1); the
# target ends with signoff's own exit status, not tee's.
chain-cal: sar layout
	{ signoff sim records/chain_cal.toml chain_cal --corner slow --samples 10 -j 3 --out build/chain-cal; \
	  echo $$? > build/chain-cal.rc; } 2>&1 | tee build/chain-cal.log; exit $$(cat build/chain-cal.rc)

# Three ngspice runs at a time, one corner after the other.
chain-drift: layout
	{ rc=0; for c in tt slow; do \
	  signoff sim records/chain_drift.toml chain_drift --corner $$c --samples 10 -j 3 \
	    --out build/chain-drift-$$c || rc=1; \
	  $(PYTHON) tools/chain_drift.py build/chain-drift-$$c/spec/chain_drift || rc=1; \
	done; echo $$rc > build/chain-drift.rc; } 2>&1 | tee build/chain-drift.log; \
	exit $$(cat build/chain-drift.rc)

# Three ngspice runs, one core each: nscale 0 and 1 at the chain's straps (lp2 1, set2 10,
# avg2 0), then nscale 1 with one decision a bit on the unfiltered path (lp2 0, set2 0).
noise-cal: sar layout
	{ rc=0; \
	  signoff sim records/noise_cal.toml noise_cal --corner slow --samples 0 -j 2 \
	    --out build/noise-cal || rc=1; \
	  signoff sim records/noise_cal.toml noise_cal --corner slow --samples 0 --at nscale=1 \
	    --at avg2=0 --at set2=0 --at lp2=0 --out build/noise-cal-one || rc=1; \
	  echo $$rc > build/noise-cal.rc; } 2>&1 | tee build/noise-cal.log; exit $$(cat build/noise-cal.rc)

# ---- the model (model/amp_model.sv) ----
#   make model-params   the model bench at tt; its parameters become model/params_tt.txt
#                       (committed: the SAR bench runs the model at typical with them)
#   make model-corners  the model bench at tt, slow and fast (build/model-CORNER)
#   make model-mismatch model/mismatch.txt from the last `signoff run` (build/signoff/amp/spec)
#   make model-records  on the model, records/model_hd3.csv (HD3 against output amplitude),
#                       records/model_spectra.csv (the chain's long spectrum) and
#                       records/model_cal.csv (the chain's calibration over 200 seeds at slow)
#   make model-cal-noise the chain's calibration with each stage's noise on, 200 seeds at slow:
#                       one decision a bit without the low pass, then the straps (lp, settle,
#                       avg) sized from the noise at each stage's comparator (the three
#                       corners' parameters, make model-corners); records/model_cal_noise.csv,
#                       figures offset_mv_worst and failures; fails when a stage's offset at
#                       its own input is beyond 2 mV (two cores, some 12 minutes)
.PHONY: model-params model-corners model-mismatch model-records model-cal-noise
model-params: layout
	signoff sim signoff/amp.toml model --corner tt --out build/model-tt
	cp build/model-tt/spec/model/tt/params.txt model/params_tt.txt

model-corners: layout
	@for c in tt slow fast; do \
	  signoff sim signoff/amp.toml model --corner $$c --out build/model-$$c || exit 1; \
	done

model-mismatch:
	$(PYTHON) tools/model_records.py mismatch build/signoff/amp/spec

model-records: sar
	$(PYTHON) tools/model_records.py hd3
	$(PYTHON) tools/model_records.py spectra
	$(PYTHON) tools/model_records.py cal

model-cal-noise: sar
	$(PYTHON) tools/model_records.py cal-noise

# ---- the datasheet ----
#   make datasheet DS_SPEC=<a signoff run's spec folder> DS_LABEL="<that run's name>"
#   docs/ds_*.png and the table of docs/datasheet.md from that run and records/model_*.csv
#   (matplotlib in a venv of its own, build/venv-ds)
DS_SPEC  ?= build/signoff/amp/spec
DS_LABEL ?= $(DS_SPEC)
.PHONY: datasheet
datasheet:
	[ -x build/venv-ds/bin/python ] || python3 -m venv build/venv-ds
	build/venv-ds/bin/pip install -q --disable-pip-version-check numpy matplotlib
	build/venv-ds/bin/python tools/datasheet.py $(DS_SPEC) "$(DS_LABEL)"

# ---- the logic at transistor level ----
# The stock flow's final netlist (and its DEF, for the physical-only cells) as kit cells in SPICE.
# The netlist is committed: `make spur` runs it without the flow.
GL_DIR = build/flow/results/ihp-sg13g2/sar_cal/base
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
sar-gl:
	flow/run.sh
	$(PYTHON) tools/gl2spice.py $(GL_DIR)/6_final.v $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL)/verilog/sg13g2_stdcell.v cells/sar_cal_gl.spice --def $(GL_DIR)/6_final.def \
	  --name sar_cal_gl --command "make sar-gl"

# Both benches side by side at one corner (-j 2: one core each; over an hour at tt).
SPUR_CORNER ?= tt
spur: layout
	{ signoff sim records/spur.toml spur spur_stopped --corner $(SPUR_CORNER) -j 2 --out build/spur-$(SPUR_CORNER); \
	  echo $$? > build/spur-$(SPUR_CORNER).rc; } 2>&1 | tee build/spur-$(SPUR_CORNER).log; \
	  exit $$(cat build/spur-$(SPUR_CORNER).rc)
