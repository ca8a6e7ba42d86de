# Review table

The project's own table of the design reviews' findings: each finding, the test or run that
shows it handled, its result now, and what stays open. F1 to F9 come from the design review
held before the first circuit, S1 to S4 from a second review of the plan, R1 to R8 and the
lesser remarks from the review of the first circuit, R9 to R13 and the lesser remarks after them from the review of the landed stage, R14 to R17 and their lesser remarks from the review after the chain's repairs (their rows name their own runs). Results name their run: "signoff run" is
`signoff run signoff/amp.toml` that `.ci/run` made at commit f0333f0, with every bench that holds the signal core
simulating the drawn core's extraction (Magic, C only, fingers merged) and every other block
its schematic (kit models); "core run" is `signoff run signoff/amp_core.toml` (DRC, LVS,
extraction of the drawn core); "sim BENCH" is `signoff sim signoff/amp.toml BENCH` at the
corner named. "crossings" and "chain seeds" are `make crossings` and `make chain-seeds`
(docs/design.md, section 11); "make chain-cal" is the transistor chain calibrated by its own
SARs (section 14); figures from the model (model/amp_model.sv, section 12) say so.

| finding | handled by | test or run | result now | open |
|---|---|---|---|---|
| F1 TIA loop: A0 and Q, starved TIA device | TIA device at ~0.25 to 0.3 mA (gm ~2.9 mS), Cf 20 fF MIM across Rf, loop broken by double injection with Cf in place (benches/loop.sp); gain formula keeps 1/gm_tia | loop, hd3 at 3 corners x 3 temperatures (signoff run) | PM 74.2 to 83.6 deg, peaking <= 0.249 dB, HD3 -54.3 to -56.6 dBc: met | low-frequency loop gain T 3.7 to 5.0 (loop bench's t0_p), not the planned A0 >= 10: the gain holds 20.08 to 20.56 dB with it |
| F2 headroom at 1.08 V, worst slow and hot | nbias unit 64u/1u (Vdsat 0.13 V) for the tail, pair in moderate inversion (gm/Id ~10 to 12), kit gm/Id sweep at nine points (make gmid, docs/design.md) | margins prints margin_mv for every stage; own row headroom (>= 50 mV) | 56.8 mV (slow 85 C) to 78.1 mV at the nine points (signoff run): met | see R2 |
| F3 output CM step and the next pair's window | bleed = 5 pbias units = half the tail (10 nbias units, same unit fingers as the reference); set current from nref (V0/R0) sunk at the TIA input, the DAC's standing current counted in the step | chain prints out_cm_v and step_mv, margins window_mv; own row cm_window (>= 50 mV) | window 60.9 mV (slow 85 C) to 78.1 mV at the nine points; output CM 0.627 to 0.719 V (signoff run): met | see R2, R3 |
| F4 trim step window with Iu from nbias | Iu = I0/13 from nref, I0 = V0/R0, R0 a string of Rb's rppd unit, V0 = Vgs + PTAT part (flat within 0.5 % from -20 to 85 C at tt) | dac at 3 corners x 3 temperatures and ten seeds (signoff run) | span 15.76 to 16.66 mV: met; step 0.501 to 0.533 mV, seeds 0.576 to 1.005 mV: missed, pending with three attempts | see R5 |
| F5 three stages calibrated together | SAR leaves reset on rst_n, which can be the previous stage's done; done 241 to 280 ns after reset (within 8 clocks); the chain's three SARs behind one d_cosim instance (rtl/sar_chain.sv), each done through a kit buffer to the next stage's rst_n (R6) | cal (ten seeds, slow), func (3 corners) (signoff run); make chain-cal (ten seeds, slow, transistors, extracted core); make model-records (records/model_cal.csv, 200 seeds on the model, slow) | single stage: inside +-0.45 mV (f0333f0), -0.65 to +0.04 mV with each stage's vref on the next vcm (CI's signoff run at 5b5c3ca); transistor chain (before that wiring): every stage of ten seeds calibrated, offsets after -0.80 to +0.06 mV, the chain done 801 ns after stage 1's release (960 ns budget); model: no failure in 200 seeds, stage 1's residue -0.93 to +0.34 mV (docs/design.md, sections 12.1 and 14) | the search's residue leans negative (between -1 LSB and 0, mean -0.27 mV in the ten seeds): recorded, not changed |
| F6 SAR clock running after calibration | first the SAR gated its own clock and the comparator's with two sg13g2_lgcp_1 at done; now the clock stops at the pin's first cell (see R12); comparator parked in precharge; the supply through 1 ohm in func | func prints spur_uv (largest line 1 to 100 MHz in 2 us after done, input-referred); the datasheet states it | 0.0003 to 0.0021 uV at tt, slow, fast (signoff run; the logic through d_cosim, which draws no supply current: see R12 for the logic at transistor level) | ngspice's devices are silent in transient: this is the switching feed-through only, not noise |
| F7 start-up row passing a dead reference | on-state from a separate .op forced by nodeset and range-checked; no figure unless the transient current passes half of it; start-up branch share printed | startup at both ramps, 3 corners (signoff run); planted fault startup_open | 526 to 613 ns on the 10 ns ramp, settled before the supply reaches 90 % on the 10 us ramp; branch 0.19 to 0.21 % of Iref: met. The fault (injector's drain on a misspelt node) is caught by the startup row (signoff run, faults) | |
| F8 whole-circuit run passing with broken calibration; reset order | rst_n released 1 us after the supply reaches 90 % on the 10 us ramp; the source carries a deliberate 4 mV offset; gain printed only if done rose and the offset after done is inside +-2 mV (tools/func.py, tested); the planted logic fault comparator_sense (tests/faults/comparator_sense.patch) inverts the decision's use in rtl/sar_cal.sv | func at tt, slow, fast (signoff run); the fault reruns sar_bench (tb/sar_tb.sv) | code 23 at all three (the 4 mV trimmed), offset after done -0.29 to -0.41 mV, gain 20.38 / 20.06 / 20.30 dB: function_tt and function met; comparator_sense caught by sar_bench (failures 168 with the fault, 0 without) |  |
| F9 offset budget at the comparator's limit | StrongARM with a 16u/1u input pair and a NOR SR latch that holds through precharge, skewed to power up with outp low; metastable decisions counted | comp (20 seeds, slow), cal (ten seeds, slow) (signoff run) | comparator sigma 1.87 mV (limit 8, target 3; 0.4 mV ramp steps); 0 metastable decisions in ten seeds: met | |
| Lesser: HD3 input set per corner | hd3 sets its input from the two stages' gain at 20 MHz in the same run | hd3 (signoff run) | output 0.398 to 0.399 Vpp at every point (signoff run) | |
| Lesser: noise with real source and bias, rppd share | noise drives through 50 ohm (noiseless, the source's own), real bias, DAC at mid code; the Rf share was printed once from device names | noise (signoff run) | 4.43 to 5.88 nV/rtHz (signoff run): met; Rf share 3.27 % at tt (sim noise on the schematic; the extraction renames devices) | |
| Lesser: input CM from a previous stage | bw, hd3, loop drive the stage under test from a stage; the first stage sits at its own vcm | chain, bw, hd3, loop | as above | |
| Lesser: sensor drive off during calibration | stated in the datasheet's pins table (docs/datasheet.md) and the README | read | held |  |
| Lesser: one finger width per unit kind | nMOS 2 um fingers, pMOS 2 um fingers in every mirror and pair; DAC and nref units 2u/2u | read in cells/ | held | |
| S1 trim reference start-up | nref's generator has its own start-up path in cgm_bias; startup measures I0's settling (i0_ns) and prints the larger; own row trim_ref_startup; cal powers up on the 10 ns ramp with mismatch, func on the 10 us ramp with a 4 mV source offset | startup, cal, func (signoff run) | I0 settles in 526 to 613 ns (row trim_ref_startup); cal and func trimmed correctly: fixed | |
| S2 first stage's input CM undefined | amp has a vcm output from a replica of one pair unit on one tail unit (see R3); every bench biases the first stage from it; own row cm_window includes the first stage's pair at vcm | margins (signoff run) | window of stage 1's pair at vcm within the cm_window row: met at the nine points | see R3 |
| S3 no bias that holds Iset Rf | bleed = half the tail in the reference's own units; Iset from nref (V0/R0) through the tia's sink; the DAC's standing current counted in the step (new ports: nref on tia and amp_core) | chain (signoff run) | output CM 0.627 to 0.719 V over the nine points (signoff run) | |
| S4 trim step follows rppd | Iu = V0/R0 with R0 the same rppd unit as Rb, so Iu Rb holds and the step moves with V0 and k only | dac (signoff run) | see F4 | k's spread over process remains |
| R1 no wire loads in the schematics | a floor plan of one stage (docs/design.md, section 10) and an estimated capacitance on every routed net in the level that joins the blocks (amp's amp_wires, which the benches that lay amp's blocks out themselves, loop, cmloop and the model's parameter runs, put on their nets too; the linear benches' wrapper); the drawn core's estimates dropped for its extraction | every row of the signoff run with them in | bandwidth 203.0 MHz (slow 85 C) to 245.5 MHz, PM >= 74.2 deg, noise <= 5.88 nV/rtHz: met, with estimates inside the undrawn blocks too; dp/dn carry 69.1 / 69.6 fF of extracted wiring (core run) | the other blocks are not drawn: their nets keep estimates |
| R2 output CM step a difference of mirrored currents | the cause removed: each stage's output CM held at vcm by its own loop (cmfb on a trimmed part of the bleeds), so every pair's tail sits at X0 set by the replica; X0 rises with Iref Rb from slow to fast; the TIA device's Vgs above the pair's widens the window; chain prints S (step_mv), k and T; cmloop breaks both loops | chain, margins, cmloop at the nine points (signoff run); crossings | gain 20.08 to 20.56 dB, headroom >= 56.8 mV, window >= 60.9 mV, CM loops' PM >= 75.0 deg: met; the crossings in docs/design.md, section 11 | |
| R3 vcm replica right at tt only | the replica is one pair unit on one tail unit with its drain near the TIA's Vgs, in a loop that holds the tail unit's drain at X0: the same device, current and voltages as each unit of a pair at vcm | margins (stage 1's window at vcm), cmloop (replica loop) at the nine points (signoff run) | stage 1's window 60.9 to 78.1 mV; replica loop PM 75.0 to 77.1 deg, the output CM loop 83.7 to 89.8 deg: met | |
| R4 Iref and gm follow the supply | M2 cascoded at separate levels, pMOS mirror at 132:128 (notes/failures.md) | crossings: chain at tt, 27 C, 1.08 and 1.32 V | k and gain with supply in docs/design.md, section 11 | |
| R5 trim step: systematic at slow, mismatch | equal switch density in every bit; attempts two (unit strings, cascode switches) and three (segmented 4 + 2) recorded in docs/design.md, section 6.1; dac prints step_code and each bit's weight error | dac at the nine points and ten seeds (signoff run) | bit errors within 1.3 % at the nine points; span met; step 0.501 to 0.533 mV and seeds 0.576 to 1.005 mV: missed | trim_step and trim_step_mismatch pending with three attempts and the analysis: out of reach for a trim current scaled from I0 |
| R6 three-stage calibration never on transistors | rtl/sar_chain.sv: three sar_cal behind one d_cosim instance (benches/sar_chain_harness.inc), each done through a bridge and a kit buffer back in as the next stage's rst_n; benches/chain_cal.sp from power-up, tools/chain_cal.py (tested) | make chain-cal: ten seeds at slow, extracted core (docs/design.md, section 14) | all ten seeds calibrated, 30 stage offsets after -0.80 to +0.06 mV, codes 19 to 44, stage gains 19.00 to 20.70 dB, chain 58.9 to 61.4 dB; stage 1 equals the cal bench's figures for the same seeds |  |
| R7 hazards of the drawn core | layout/amp_core.tcl: pair ABBA with dummies, bleeds and loads of both sides in one centroid with dummies, Rf from Rb's rppd unit, dp/dn and outp/outn mirror twins; row dpdn_balance on the extracted core; planted fault rf_strap_off | core run; signoff run (gain rows on the extracted core) | DRC 0, LVS match, dp 69.1 / dn 69.6 fF (0.70 %, limit 3 %); gain 20.08 to 20.56 dB at the nine points on the extraction; the fault is caught by LVS | the raw offset from the bleeds' centroids is not yet measured on the extraction with mismatch |
| R8 the loop cannot be broken in a drawn core | fbp/fbn ports of amp_core, strapped in amp; loop breaks them in the extracted core (differential Middlebrook) | loop at the nine points (signoff run) | PM 74.2 to 83.6 deg, peaking <= 0.249 dB: met | |
| R9 the chain's calibration decided on noise | a seeded white noise term in the model at each stage (noise_vn, noise_bw from .noise at the corner; model/amp_model.sv); rtl/sar_cal.sv decides each bit on N = 2**avg comparator decisions by majority (avg strap), sized from the noise at each stage's comparator: 0 / 3 / 10 for a three-stage chain (since R14 avg 0 / 0 / 8 behind a low pass, with settling clocks); sar_tb covers counted decisions, minority flips and forced ties | make model-cal-noise (200 seeds, slow, records/model_cal_noise.csv); sar_tb, sar_reset, sar_flow (signoff run); make noise-cal (transistors, stage 2 through stage 1, stage 1's input-referred noise put in by trrandom, seed 1, slow) | model: before 125 of 200 seeds beyond 2 mV (stage 3 -11.9 to +14.2 mV), after none (each stage within -1.250 to +0.717 mV, chain done 248.0 us); sar_tb failures 0 (82 + 16 cases), cal_time_ns 280 at avg 0; transistors: with the noise on, stage 2 at avg 3 ends on code 36, the noise-free run's code, three of its bits split among their eight decisions (offset -0.365 mV); one decision a bit ends on 39 (+1.208 mV) (docs/design.md, sections 12.2, 13.2) | flicker noise and the comparator's own noise not modelled (est. 2.5 mV 3 sigma at stage 3's input with flicker); stage 3's counted search (N = 1024, 246 us) not run on transistors |
| R10 each stage's output CM on its own replica | amp's port vref, the target of its loop: stage k's vref on stage k+1's vcm, the last stage's on its load's (or its own); every cascading bench wired so; margins takes the stage from cells/amp.spice (schematic core); project rows headroom_mismatch and cm_window_mismatch (ten seeds, slow, -20 and 85 C) | margins at the nine points and with ten seeds (CI's signoff run at 5b5c3ca) | cm_window_mismatch 53.3 mV or more: met (41.8 mV least with the old wiring, scratch run); headroom_mismatch 26.0 mV least at slow 85 C, 10 of 30 values under 50 mV: missed, pending with attempt 1 and its analysis; nominal rows unchanged (headroom 56.7, window 60.9 mV); cmloop 73.3 deg or more; the loop bench's per-side peaking 0.567 dB at slow 85 C from the load stage's leak into its vcm (docs/design.md, section 11.5) | headroom under mismatch (Iref's spread moves vcm 14.9 mV sigma); the raw offset before trim grew from sigma 1.48 to 2.05 mV (cal, ten seeds): a new mismatch draw of amp's new hierarchy (amp_rest), not the vref wiring (the review after the chain's repairs, its scratch runs; docs/design.md, section 11.5) |
| R11 the calibrated offset drifts with temperature, and the chain multiplies it | measured where it acts (R16): the chain drift bench and the datasheet's recalibration rule; the remedy once named here, a trim current that follows the pair's gm, would not remove the drift (it does not follow the code: R16) | `make chain-drift` (see R16) | stage 1 within -0.84 to +0.33 mV at -20 and 85 C after calibration at 27 C; the chain needs a recalibration each 10 C (see R16) | a continuous offset loop for the chain |
| R12 the clock keeps running after done; the spur figure cannot see it | the clock stops at the pin's first cell (u_clk_gate, a kit and2 with its enable from a flop on the gated clock's falling edge; cmp_clk = nor(gated clock, done)); the SDC declares both gates' checks; the spur bench runs the flow's routed netlist at transistor level (tools/gl2spice.py, cells/sar_cal_gl.spice) on the stage's supply, three stages, clock running and held low | sar_tb and sar_flow (signoff run: after done cmp_clk never moves, gate checks' slacks printed); `make spur` at tt (extracted core; docs/design.md, section 13.3) | largest line 1 to 100 MHz after done, input-referred: clock running 0.000121 uV at stage 1, 0.000241 uV at the chain's output (75 MHz); held low 0.0000033 uV (no clock line) | run at tt only (some 1.5 hours a case); the supply modelled as 1 ohm |
| R13 the model agrees only where fitted | the model bench also runs the model's -3 dB bandwidth against a transistor run of the bw bench's set-up (benches/model_bw.sp); project row model_bw (+-10 %) | model at tt, slow, fast (signoff run) | bw_err_pct +4.65 / +3.80 / +4.66 % (tt / slow / fast; `signoff sim signoff/amp.toml model` at each corner), model_gain within 0.003 dB: met; the noise term within 4.6 to 6.1 % of the transistors' integrated output noise | HD3 at 20 MHz: the model's static curve is 2.6 to 7 dB below the transistors' (datasheet, Model) |
| R14 the calibration time judged at one strap | sar_tb's cal_time_ns (the sar_time row) is the longest over every strap a chain prescribes (stage 1, 2 and 3) and it prints each stage's time and the chain's; a first-order low pass between the outputs and the StrongARM of stages 2 and 3 (cells/cmp_lp.spice, strap lp, tau 43 to 62 ns), sar_cal's settle strap (clocks not counted after each code change), the straps sized on the residue the search really leaves (lp 0 / 1 / 1, settle 0 / 10 / 10, avg 0 / 0 / 8) | sar_tb (`make sar-tb` at a0a7ca4); `make model-cal-noise` (200 seeds, slow, records/model_cal_noise.csv at 57a8ec3); noise_cal with the low pass (stage 2 through stage 1, slow, noise put in); bw and loop at tt with the new cell on the outputs; sar_reset, sar_flow | cal_time_ns 280 / 2680 / 63860 ns (stages 1 / 2 / 3), the chain 66.82 us, where counted decisions on the unfiltered path took 245.8 us at stage 3; sar_tb failures 0 (87 + 16 cases); model: 0 of 200 seeds beyond 2 mV, stage 3 -1.094 to +0.441 mV at its input (one decision a bit without the low pass: 122 of 200); transistors (make noise-cal at d8501fc, stage 2 through stage 1, noise put in, slow): stage 2 at lp 1, settle 10, one decision a bit ends on code 36 with and without the noise (-0.352 / -0.338 mV); the chain calibrated by its SARs at these straps (nominal, slow): codes 31 / 36 / 38, offsets within -0.34 to -0.05 mV; bw 217.7 MHz at tt 27 C (220.5 before); flow setup 6.994 / hold 0.122 ns | sar_time missed for stage 3 (bound 0.88 us a bit at its noise): pending with two attempts; a centred residue would shorten stage 3 about four times |
| R15 the planned trim reference off the specification's devices | not handled here: the pnpMPA way is withdrawn; attempt four (Iu = a V0/R0 + b Iref on sg13_lv devices, rppd and MIM) is the next work | none yet | open | trim_step and trim_step_mismatch stay pending (three attempt records, records/attempts/) |
| R16 the chain's drift is each stage's own offset moving | a drift bench: the three-stage chain calibrated at 27 C by the trim search, codes held, then -20 and 85 C, ten seeds at tt and slow; the datasheet's recalibration rule from it | `make chain-drift` at 7ef7c20 (records/chain_drift.toml: ten seeds at tt and at slow, extracted core; docs/design.md, section 15) | stage 1's own offset -0.84 to +0.33 mV at 27, -20 and 85 C (row drift_offset1, +-2 mV: met); stage 3's input -63.5 to +46.9 mV and the output's DC -633 to +491 mV (tt, 85 / -20 C); every seed within +-125 mV of output DC for 10.8 to 14.5 C from 27 C: the datasheet's rule, recalibrate each 10 C | a continuous offset loop for the chain is a later mode |
| R17 headroom under mismatch weighed on one term of three | in part, for the pair's window (cm_window_mismatch missed at 46.7 mV after cmp_lp's devices drew the seeds anew): the replica's own offset cut (four pair units, its amplifier's pair and the loop's error pair at four times their area, the X0 generator at four times its area and density) and X0 2 % higher; the TIA load's density and the reference's units not touched | margins with ten seeds and cmloop at the three corners (cells of baada35; docs/design.md, section 5.2) | cm_window_mismatch 52.2 mV least: met; headroom 51.2 mV nominal at slow 85 C: met; CM loops' PM 67.8 deg or more; headroom_mismatch 29.5 mV least at slow 85 C: missed, pending | headroom_mismatch (attempts two and three: the load's density, the reference's units); Iref's spread moves X0 more than the tail's Vdsat |
| Lesser (after the chain's repairs): comp at 0.75 V | comp's input common mode is the stage's output common mode at the corner, from the reference and replica (an operating point first, then the ramp) | comp, 20 seeds at slow -20 C (CI's signoff run at 91dfac6) | input common mode 0.679 to 0.722 V, offset sigma 1.79 mV (1.87 at 0.75 V): met | |
| Lesser (after the chain's repairs): the counted search sized on half an LSB | the sizing budgets the residue the search really leaves (up to the mid-code step with mismatch, 0.987 mV) with the comparator's offset and the vote | make model-cal-noise | as R14 | the residue is not centred: recorded |
| Lesser (after the chain's repairs): the raw offset's growth | a new mismatch draw of amp's new hierarchy, not the vref wiring (the review's scratch runs); design notes 11.5, the datasheet and R10 corrected | read | corrected | |
| Lesser (after the chain's repairs): the loop bench's untrimmed load stage | not handled here (the next work: its load stage trimmed as a chain would) | loop (CI's signoff run at 91dfac6) | peaking 0.700 dB on one side at slow 85 C (limit 1 dB): met | the load stage at its reset code, 0.3 V differential |
| Lesser (after the chain's repairs): tools/gl2spice.py reads the flow's Verilog by hand | not handled here | make sar-gl (its output regenerated with the settle pins) | as before | Magic's extraction of the routed GDS in its place |
| Lesser (after the chain's repairs): the house style | not handled here; the files new in this work (cells/cmp_lp.spice, benches/chain_drift.sp) follow it | read | in part | headers of cells, logic and benches |
| Lesser: the stage never powered up on the 10 ns ramp at fast | cal bench (10 ns ramp, 1 us to reset release) at fast, nominal devices | `signoff sim signoff/amp.toml cal --corner fast --samples 0` (extracted core, at 7fd3585) | done 241 ns after release, code 31, offset after -0.25 mV, gain 20.31 dB | not with mismatch at fast |
| Lesser: the trim search decided a bit on a failed op | benches/op_checked.inc: each op must make a new plot or the run fails; the search's ops at rshunt 1 GOhm (stated aid, then 1 TOhm again); the same for the dac bench and the model's trim table (benches/model_params.sp, whose code 41 at slow had taken a failed op: failures) | margins with ten seeds at slow -20 and 85 C (CI's signoff run at 5b5c3ca) | all 20 seeds' runs converged and gave figures | |
| Lesser: margins built its own stage | margins includes cells/amp.spice; amp_sch (schematic pair and TIAs plus amp_rest) where it reads devices by name | margins (signoff run) | a change to amp reaches it (vref did) | |
| Lesser: dac's span from the DAC's mid-code | tools/dac.py takes the reach from the stage's own zero to each end, min(trim at 63, -trim at 0); tests/test_dac.py | dac (signoff run) | span 15.76 mV or more at the nine points: met | |
| Lesser: vmax warnings bury a real one | not handled | | | thousands of the resistor model's vmax warnings from the solver's stepping remain in each log |
| Lesser: make sar's warnings | make sar compiles only the kit cells the logic uses (now sg13g2_and2_1 and sg13g2_nor2_1, the clock and comparator gates; tests/test_kit_cells.py) | make sar, make tt | no "sorry: ifnone" lines | |
| Lesser: startup bench's 113 load devices | the loads as single devices of the summed width | startup (signoff run) | as F7 | |
