# twinpair: fully differential open-loop wideband amplifier, IHP SG13G2

twinpair is an analog IP block: a fully differential, open-loop amplifier of 20 dB with a
-3 dB bandwidth of at least 150 MHz into 1 pF, on IHP SG13G2 sg13_lv devices at one 1.2 V
supply (1.08 to 1.32 V, -20 to 85 C), which trims its own offset at start-up. A constant-gm
reference sets the input pair's gm to a device ratio over an rppd resistor, and shunt-feedback
transimpedance stages turn the pair's current back into voltage through a matched rppd, so the
gain is a ratio of geometries and resistors. Stages cascade DC-coupled. It is meant for the
readout of a resonant microcantilever gas sensor, whose higher modes reach tens of MHz: after
calibration the logic stops its own clock, so that no line of its own looks like a mode.
During the start-up calibration the sensor's drive must be off: nothing in the IP holds its
inputs at common mode. A single stage calibrates in under 300 ns after reset release; a
three-stage chain, whose later stages decide on the noise of the stages before them through a
band-limited comparator path, in 66.8 us at 25 MHz. Bias the first stage's inputs from
its vcm output; later stages take their common mode from the stage before.

The whole stage works with its signal core drawn and extracted: gain, bandwidth, HD3, noise,
the loops, start-up, calibration and the whole-circuit row meet their limits at the three
corners and three temperatures. A timed real-number model (model/amp_model.sv) takes its
parameters from block runs at each corner and agrees with the transistors' gain at 10 MHz
within 0.003 dB. The SAR logic passes its self-checking bench around the model and the reset
test, and routes through the kit's stock OpenROAD flow with no violation and positive slack at
slow and fast. Three transistor stages calibrate in sequence, each by its own SAR (ten seeds),
and the model's chain over 200 with each stage's noise. The trim step rows miss (three attempts
recorded, records/attempts/), and so does the search's 1 us for a chain's third stage (two
attempts, signoff/pending).
The datasheet is docs/datasheet.md.

## Block diagram

```
            +-------------+ nbias,pbias,nref +---------+ dp,dn  +------------------+ outp,outn
            | cgm_bias    |----------------->| gm_pair |------->| tia x2           |--+--> 1 pF each,
            | beta mult., |                  | inp,inn |   ^    | Rf||Cf, pMOS     |  |    next stage
            | Rb rppd,    |---+              +---------+   |    | load, bleed, set |  |
            | start-up,   |   | nref                       |    | sink (nref)      |  |
            | nref = V0/R0|   v                            |    +------------------+  |
            +-------------+ +-----------+ itp,itn          |          ^ pcm           |
                  |         | trim_dac  |------------------+    +-----------+         |
                  |         | 6 bit     |<-- b0..b5 --+         | cmfb      |<--------+
                  v         +-----------+             |         +-----------+         |
            +-------------+                           |               ^ vref (the next|
            | vcm_replica |--> vcm (this pair's input |               |  stage's vcm) |
            +-------------+     common mode: the      |                               |
                                first stage's bias,   |                               |
                                the previous stage's  |                               |
                                vref)                 |                               |
                                                 +-----------+   dec  +-----------+   |
                   clk, rst_n, avg[3:0], ------->| sar_cal   |<-------| strongarm |   |
                   settle[3:0]                   | (SV; clk  |------->|           |   |
                                                 | stopped at|cmp_clk +-----------+   |
                                                 | its pin)  |              ^ cip,cin |
                                                 +-----------+        +-----------+   |
                                                              lp ---->| cmp_lp    |<--+
                                                                      | RC or     |
                                                                      | bypass    |
                                                                      +-----------+
```

One block a file in cells/ (hand-written SPICE): cgm_bias, gm_pair, tia, cmfb, trim_dac, strongarm,
cmp_lp, vcm_replica; amp_core (pair and both TIAs, the signal core) and amp (one stage without its
logic) above them. The logic is rtl/sar_cal.sv; in ngspice it runs through d_cosim
(benches/sar_harness.inc) between kit standard cells.

## Results

Figures of the `signoff run signoff/amp.toml` that `.ci/run` made in a fresh clone of commit
91dfac6 with an empty HOME (SIGNOFF OPEN, every failure on the pending list; 35 minutes on 8
cores): every bench that holds the signal core (the pair and both TIAs) simulates the drawn
core's extraction (Magic, C only, fingers merged; "extracted"), the other blocks their
schematics with estimated wire loads (kit models, sg13_lv, rppd, MIM, standard cells at
transistor level, the SAR through d_cosim). Corners of the locked limits: tt (1.2 V), slow (ss,
1.08 V, wcs passives), fast (ff, 1.32 V, bcs passives), each at -20, 27 and 85 C where the row
says so. Only the model rows' first figure is the model's.

| row | bench | limit | tt 27 C | worst (where) | view | status |
|---|---|---|---|---|---|---|
| gain, each of three chained stages | chain | 18.5 to 21.5 dB | 20.40 dB | 20.08 / 20.57 dB | extracted | met |
| -3 dB bandwidth, 1 pF | bw | >= 150 MHz | 216.9 MHz | 199.5 MHz (slow 85 C) | extracted | met (stretch 250 missed) |
| HD3, 20 MHz, 0.4 Vpp out | hd3 | <= -45 dBc | -58.5 dBc | -54.5 dBc (fast -20 C) | extracted | met (stretch -55 missed at 2 points) |
| noise at 10 MHz | noise | <= 8 nV/rtHz | 5.08 | 5.87 (slow 85 C) | extracted | met |
| phase margin, each TIA loop | loop | >= 60 deg | 78.8 deg | 74.6 deg (fast -20 C) | extracted | met |
| closed-loop peaking, each side | loop | <= 1 dB | 0.14 dB | 0.700 dB (slow 85 C, side p) | extracted | met |
| offset after calibration, ten seeds | cal | +-2 mV | | -0.65 mV (slow) | extracted | met |
| supply current, one stage with SAR | idd | <= 6 mA | 2.58 mA | (tt only) | extracted | met |
| trim reach | dac | >= 15 mV | 16.26 mV | 15.73 mV (fast 27 C) | extracted | met |
| trim step | dac | <= 0.5 mV | 0.519 mV | 0.532 mV (tt -20 C) | extracted | missed (pending, three attempts) |
| trim step, ten seeds | dac | <= 0.5 mV | | 0.985 mV (slow, seed 10) | extracted | missed, out of reach (three attempt records) |
| comparator offset sigma, 20 seeds, at the stage's output common mode | comp | <= 8 mV | | 1.79 mV (slow) | schematic | met |
| whole stage at typical | func | 18.5 to 21.5 dB | 20.39 dB | | extracted | met |
| whole stage at every corner | func | 18.5 to 21.5 dB | 20.39 dB | 20.07 dB (slow) | extracted | met |
| start-up, 10 ns and 10 us ramps | startup | <= 1000 ns | 556 ns | 613 ns (fast, 10 ns) | schematic | met |
| model's gain at 10 MHz less the transistors' | model | +-0.3 dB | -0.0010 dB | -0.0021 dB | model against extracted | met |
| failed checks of the SAR bench | sar_tb | <= 0 | 0 | (one run, 87 cases and 16 forced) | logic and model | met |
| reset release to done, 25 MHz, every stage of a chain | sar_tb | <= 1000 ns | | 63860 ns (stage 3; stage 1 280 ns) | logic and model | missed (pending, two attempts) |
| outputs unknown after reset | sar_reset | <= 0 | 0 | | logic (Icarus) | met |
| violations after detailed routing | sar_flow | <= 0 | 0 | | logic (OpenROAD) | met |
| worst setup / hold slack, 5 % derate | sar_flow | >= 0 ns | | 6.994 / 0.122 ns (slow / fast) | logic (OpenSTA) | met |
| trim reference start-up (project's row) | startup | <= 1000 ns | 556 ns | 613 ns (fast, 10 ns) | schematic | met |
| headroom (project's row) | margins | >= 50 mV | 73.1 mV | 51.2 mV (slow 85 C) | schematic | met |
| CM window (project's row) | margins | >= 50 mV | 73.1 mV | 64.5 mV (slow 85 C) | schematic | met |
| CM loops' phase margin (project's row) | cmloop | >= 60 deg | 69.3 deg | 67.8 deg (fast 85 C) | extracted | met |
| headroom with mismatch, ten seeds (project's row) | margins | >= 50 mV | | 29.5 mV (slow 85 C, seed 10) | schematic | missed (pending, attempt 1) |
| CM window with mismatch, ten seeds (project's row) | margins | >= 50 mV | | 52.2 mV (slow 85 C, seed 2) | schematic | met |
| model's -3 dB bandwidth less the transistors' (project's row) | model | +-10 % | +4.71 % | +4.73 % | model against extracted | met |

The planted faults each turn a passing row into a failing one in the same run: startup_open
(the start-up injector's drain on a misspelt node: startup), rb_unit_missing (the reference's
Rb loses a unit, the model's gm_pair and the gain halve: noise), comparator_sense (the SAR
takes the comparator's decision the wrong way: sar_bench); rf_strap_off (a strap of the drawn
Rf left off: LVS) in signoff/amp_core.toml.

The drawn core alone (`signoff run signoff/amp_core.toml`, the same CI run: SIGNOFF PASS): DRC
0, LVS match, dp 69.1 fF and dn 69.6 fF of extracted wiring (0.70 %, the project's row
dpdn_balance, limit 3 %), 24,729 um^2. Other figures of the same run: output common mode 0.631
to 0.724 V over the nine points; calibration code 23 for the func bench's 4 mV source offset
at every corner, done 250 ns after reset release, largest line after done 0.002 uV
input-referred; raw offset before trim (ten seeds, slow) -2.86 to +4.56 mV (sigma 2.05 mV); the
comparator's input common mode 0.679 to 0.722 V (the stage's output common mode at slow -20 C,
20 seeds).

Records outside CI (docs/design.md, sections 11 to 14):

| record | run | view | figure |
|---|---|---|---|
| the chain's calibration with each stage's noise, 200 mismatch seeds at slow, each stage's offset left at its own input (+-2 mV; the target fails beyond it) | `make model-cal-noise` (records/model_cal_noise.csv, at 57a8ec3) | model | lp 0 / 1 / 1, settle 0 / 10 / 10, avg 0 / 0 / 8: worst 1.094 mV, 0 of 200 seeds failed, stages done 0.28 / 2.68 / 63.88 us after their own release, the chain 66.84 us; one decision a bit without the low pass: 122 of 200 failed (stage 3 -11.96 to +14.18 mV) |
| each stage's calibration time at the straps a chain prescribes | `make sar-tb` (at a0a7ca4) | logic and model | 280 / 2680 / 63860 ns, the chain 66.82 us; failures 0 |
| the chain calibrated at 27 C, codes held, at -20 and 85 C, ten seeds at tt and at slow | `make chain-drift` (records/chain_drift.toml, at 7ef7c20) | extracted core | stage 1 -0.84 to +0.33 mV (row drift_offset1, met); stage 3's input -63.5 to +46.9 mV, output DC -633 to +491 mV: recalibrate each 10 C (datasheet, Calibration) |
| stage 2 calibrated through stage 1 with stage 1's input-referred noise put in, slow, nominal devices | `make noise-cal` (at d8501fc; the unfiltered run at 2de852b) | extracted core | lp 1, settle 10, one decision a bit: code 36 with and without the noise, -0.352 mV; one decision a bit on the unfiltered path: code 39, +1.208 mV |
| the lines after done, the logic's routed netlist at transistor level, three stages, tt | `make spur` | extracted core | clock running 0.000121 uV (stage 1) and 0.000241 uV (chain), 75 MHz; clock held low 0.0000033 uV |
| the chain calibrated by its SARs (lp 0 / 1 / 1, settle 0 / 10 / 10, stage 3 at one decision a bit), slow, nominal devices | `signoff sim records/chain_cal.toml chain_cal --corner slow --samples 0` (at d8501fc) | extracted core | codes 31 / 36 / 38, offsets -0.262 / -0.337 / -0.047 mV, done 5.60 us after release, 60.03 dB |
| the stage on the 10 ns ramp at fast, nominal devices | `signoff sim signoff/amp.toml cal --corner fast --samples 0` | extracted core | done 241 ns after release, offset -0.25 mV |

Earlier records, not rerun with today's wiring and logic (docs/design.md names each one's
run): the crossings beyond the three corners, the chain's ten seeds and k and gain with
supply; on the model, HD3 against output amplitude, the chain's long spectrum and its noiseless
calibration over 200 seeds (stage 1's residue -0.93 to +0.34 mV); on transistors, the
three-stage chain calibrated by its own three SARs from power-up, ten seeds at slow (`make
chain-cal`: all calibrated, offsets after -0.80 to +0.06 mV, chain 58.9 to 61.4 dB).

![The drawn signal core](docs/amp_core_layout.png)

The drawn signal core (layout/amp_core.tcl, `make layout`; image by `make layout-png`), left to
right on one axis: the tail, the input pair (ABBA over BAAB, with dummies), the TIA devices with
Rf (Rb's rppd unit) and Cf above and below, and one pMOS array holding both sides' bleeds (near
the axis) and loads (outside) on one centroid. The p side lies above the axis, the n side below,
mirrored, so that dp/dn and outp/outn are mirror twins.

## Set-up

Tools the project needs: ngspice 45, Icarus Verilog, GNU make, Magic and KLayout's Python
module (the drawn core), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys (read_slang),
OpenROAD and OpenSTA (the SAR's flow), Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command
(`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

    make tt      # the main job: the whole stage at typical, from power-up to gain (prints its figures)
    make test    # the tests: measurement scripts (pytest) and the SAR smoke test in ngspice

`.ci/run` installs what it uses, runs `signoff run` on each configuration in signoff/ beside
`make test`, and prints signoff/pending (35 minutes on 8 cores at 91dfac6, over the 30 it aims
at: the comparator path's devices in every stage made each run some 20 % longer). `make signoff` runs the sign-off
alone; `make layout` builds the drawn core into build/layout; `make gmid` prints the kit gm/Id
sweep that docs/design.md uses. Records outside CI: `make crossings`, `make chain-seeds`,
`make chain-cal`, `make noise-cal` (stage 2 calibrated through stage 1 with noise put in),
`make chain-drift` (the calibrated chain's offset at -20 and 85 C) and
`make spur` (the lines after done with the logic at transistor level; `make sar-gl` makes its
netlist from the flow) on transistors; `make model-corners`, `make model-records`, `make
model-cal-noise` and `make model-params` (the model; model/params_tt.txt is the last's
output); `make datasheet` (the datasheet's curves and table from a signoff run's folder).

## Where things are

- cells/: the blocks; benches/: one ngspice deck a bench, named as the locked limits name them;
  tools/: measurement scripts (HD3, trim DAC, whole-stage run, the chain's calibration, the
  spur after done, the model's bench and records, the datasheet, gm/Id sweep) and
  gl2spice.py (the flow's gate-level netlist as kit cells in SPICE), with tests in tests/.
  cells/sar_cal_gl.spice is gl2spice's output (generated, `make sar-gl`).
- model/: amp_model.sv (the stage's timed real-number model), tone_tb.sv (a stage or a chain
  under a tone), chain_cal_tb.sv (three stages calibrated by three SARs, seed after seed),
  params_tt.txt (the model bench's tt parameters, generated), mismatch.txt (the seeds' sigmas,
  generated by `make model-mismatch`).
- rtl/: sar_cal.sv (the SAR) and sar_chain.sv (three of them behind one port list, for the
  chain's d_cosim run).
- layout/: the drawn signal core (amp_core.tcl, Magic on the kit's device generators), the rppd
  mend, the extraction script and the fingers' merge (merge_ext.py, tested in tests/).
- signoff/amp.toml: the sign-off configuration (kind models), including signoff/amp.limits.toml,
  an equal copy of the locked limits; signoff/amp_core.toml (kind analog) judges the drawn core
  alone. signoff/pending: every row not met, with its three attempts.
- flow/: the SAR's flow: run.sh (ORFS, then the figures), config.mk, sar_cal.sdc (25 MHz, 5 %
  derate, port budgets), the track and global-route settings, figures.py (OpenSTA one corner at
  a time, the router's report; tested in tests/). Outputs in build/flow/.
- records/: configurations for the records outside CI (crossings, the chain's ten seeds, the
  chain's calibration, the calibration with noise, the spur after done) and the model's
  records (model_*.csv, generated).
- tb/sar_tb.sv: the SAR's self-checking bench around the stage's model (`make sar-tb`, bench
  sar_tb); tests/cases/sar_reset_tb.sv: the Icarus reset check (`make sar-reset`, bench
  sar_reset, also run by `make test`); tests/faults/: the planted faults.
- docs/datasheet.md: the datasheet; docs/design.md: hand calculations, sizes, the corner,
  supply, crossing and seed tables, the model and the records; docs/review.md: the design
  review's findings, the test or run that shows each handled, and its result;
  notes/failures.md: design failures met, with cause and fix.
