# Design notes: twinpair wideband amplifier, first cut

Hand calculations and the kit runs behind the first-cut sizes. Every number names what made
it. "Scratch" marks an operating-point run with the cells of this tree and plain ngspice (kit
models, schematic view); "sim BENCH" marks `signoff sim signoff/amp.toml BENCH --corner tt`.

## 1. Kit gm/Id sweep (the nine points)

`make gmid` (tools/gmid.py around benches/gmid.sp) sweeps the two unit fingers of the design:
the nMOS finger 2u/0.3u of the reference unit and the pair (Vds = 0.25 V) and the pMOS mirror
finger 2u/1u of pbias, the loads and the bleeds (|Vds| = 0.3 V). The table it printed on this tree (pasted from its output; `make gmid` makes it again):

| corner | T (C) | device | gm/Id | Vgs (V) | Id per finger (uA) | Vdsat (V) | Vth (V) |
|---|---|---|---|---|---|---|---|
| tt | -20 | nMOS 2u/0.3u | 12 | 0.497 | 22.49 | 0.161 | 0.353 |
| tt | -20 | nMOS 2u/0.3u | 8 | 0.591 | 56.74 | 0.216 | 0.353 |
| tt | -20 | pMOS 2u/1u | 12 | 0.516 | 2.25 | 0.156 | 0.374 |
| tt | -20 | pMOS 2u/1u | 8 | 0.608 | 5.52 | 0.212 | 0.375 |
| tt | 27 | nMOS 2u/0.3u | 12 | 0.455 | 17.12 | 0.167 | 0.327 |
| tt | 27 | nMOS 2u/0.3u | 8 | 0.553 | 44.81 | 0.220 | 0.327 |
| tt | 27 | pMOS 2u/1u | 12 | 0.482 | 1.76 | 0.163 | 0.352 |
| tt | 27 | pMOS 2u/1u | 8 | 0.578 | 4.51 | 0.218 | 0.352 |
| tt | 85 | nMOS 2u/0.3u | 12 | 0.395 | 11.65 | 0.175 | 0.290 |
| tt | 85 | nMOS 2u/0.3u | 8 | 0.499 | 32.50 | 0.227 | 0.290 |
| tt | 85 | pMOS 2u/1u | 12 | 0.430 | 1.31 | 0.172 | 0.319 |
| tt | 85 | pMOS 2u/1u | 8 | 0.532 | 3.57 | 0.226 | 0.319 |
| ss | -20 | nMOS 2u/0.3u | 12 | 0.550 | 21.97 | 0.158 | 0.404 |
| ss | -20 | nMOS 2u/0.3u | 8 | 0.642 | 54.36 | 0.212 | 0.404 |
| ss | -20 | pMOS 2u/1u | 12 | 0.563 | 2.22 | 0.156 | 0.420 |
| ss | -20 | pMOS 2u/1u | 8 | 0.655 | 5.47 | 0.212 | 0.421 |
| ss | 27 | nMOS 2u/0.3u | 12 | 0.509 | 16.86 | 0.164 | 0.379 |
| ss | 27 | nMOS 2u/0.3u | 8 | 0.605 | 43.32 | 0.217 | 0.379 |
| ss | 27 | pMOS 2u/1u | 12 | 0.528 | 1.72 | 0.163 | 0.398 |
| ss | 27 | pMOS 2u/1u | 8 | 0.625 | 4.43 | 0.219 | 0.399 |
| ss | 85 | nMOS 2u/0.3u | 12 | 0.451 | 11.57 | 0.173 | 0.342 |
| ss | 85 | nMOS 2u/0.3u | 8 | 0.553 | 31.70 | 0.224 | 0.342 |
| ss | 85 | pMOS 2u/1u | 12 | 0.476 | 1.26 | 0.172 | 0.365 |
| ss | 85 | pMOS 2u/1u | 8 | 0.579 | 3.46 | 0.226 | 0.365 |
| ff | -20 | nMOS 2u/0.3u | 12 | 0.446 | 23.32 | 0.162 | 0.303 |
| ff | -20 | nMOS 2u/0.3u | 8 | 0.540 | 58.90 | 0.218 | 0.303 |
| ff | -20 | pMOS 2u/1u | 12 | 0.467 | 2.31 | 0.156 | 0.326 |
| ff | -20 | pMOS 2u/1u | 8 | 0.558 | 5.63 | 0.212 | 0.326 |
| ff | 27 | nMOS 2u/0.3u | 12 | 0.404 | 17.70 | 0.168 | 0.276 |
| ff | 27 | nMOS 2u/0.3u | 8 | 0.502 | 46.28 | 0.222 | 0.276 |
| ff | 27 | pMOS 2u/1u | 12 | 0.433 | 1.82 | 0.163 | 0.304 |
| ff | 27 | pMOS 2u/1u | 8 | 0.529 | 4.65 | 0.218 | 0.304 |
| ff | 85 | nMOS 2u/0.3u | 12 | 0.343 | 12.00 | 0.176 | 0.239 |
| ff | 85 | nMOS 2u/0.3u | 8 | 0.447 | 33.44 | 0.227 | 0.239 |
| ff | 85 | pMOS 2u/1u | 12 | 0.381 | 1.36 | 0.173 | 0.270 |
| ff | 85 | pMOS 2u/1u | 8 | 0.483 | 3.70 | 0.226 | 0.271 |

Read-outs used below: at gm/Id = 12 the nMOS finger carries 17 uA at 27 C (12 to 22 uA over
the nine points), with Vdsat 0.16 to 0.18 V and Vgs 0.40 to 0.50 V at tt; the pMOS finger at
gm/Id = 8 has Vdsat ~0.22 V. The kit's lv nMOS shows a reverse short-channel effect: Vth is
0.43 V at L = 0.15u and 0.33 V at L = 0.3u (scratch), so short nMOS are not the low-Vgs choice.

## 2. Constant-gm reference and the factor k

Beta multiplier, K = 4, M1 = one unit 8u/0.3u (4 fingers), Rb = 1.30 kOhm (two rppd 1u x 10u in
parallel). k = gm1 Rb, with Rb = v(sb) / (the XM2 units' summed current), as the chain bench reads
it; Iref is M1's current. Each pair half is five units at Iref each, so gm_pair = 5 k / Rb =
4.2 mS nominal; in the stage the pair sits 0.2 V above ground with its tail and reads 3.6 mS
(scratch): body effect and the tail's Vds move k, which is why the gain row is judged on the
chain and not on this formula.

**Supply (design review R4).** In the first cut M2's drain sat at vdd - Vsg(M3): its Vds followed
the supply while M1's (a diode) did not, and the 0.3 um unit's barrier lowering moved Vgs2, so
Iref and k followed the supply (table below, "before"); M4's Vsd (vdd - vn against M3's Vsg) added
about a fifth of it. The cell now cascodes every device whose drain would follow vdd:

- M1 is a cascoded diode (MC1, 384u/0.5u, drain at vn) and M2 has its cascode MC2 (128u/2u, drain
  at vpc). Their levels d1 ~0.20 V and d2 ~0.43 V come from a diode of each cascode's density on
  a string of Rb's rppd unit (8 and 14 units) fed by a copy of the core current, so d1, d2 and
  Iref Rb scale alike with temperature and the rppd corner.
- Holding Vds2 equal to Vds1 is not enough: at 1.2 V the first cut had Vds2 - Vds1 = +0.15 V, and
  M2's barrier lowering (est. ~9 mV of Vth) was a tenth of Iref Rb. With equal Vds (ideal cascodes,
  scratch) Iref fell to 59.7 uA and k to 1.00, and with M1 and Iref fixed k moves with Rb alone.
  The cell keeps Vds2 - Vds1 ~0.13 V and sets the pMOS mirror to M4:M3 = 132:128 (1.031): both
  are fixed ratios and levels, independent of the supply.
- M3 stays a plain diode, 4x the unit width (Vsg3 ~0.40 V, vpc 0.62 V at ss, 1.08 V, -20 C, which
  leaves room for MC2); M4, M5 (nbias) and the nref feeds MP9 and MPP are cascoded at vcp, which
  two stacked pMOS diodes set so that their Vsd sits ~0.1 V under Vsg3 at any supply. A cascoded
  diode for M3 does not fit at ff, 1.32 V, 85 C (Vsg3 0.35 V).
- pbias: the replica of the M2 branch would need its cascode under pbias, one Vsg of the 64u/1u
  unit below vdd, which leaves no room at ss, 1.08 V, 85 C. The pbias diode is fed instead by a
  copy of the nbias unit whose Vds a cascode holds at nbias (its gate from a diode of the
  cascode's density stacked on an nbias unit at Iref/8). pbias now carries M1's current, as
  nbias does (the replica gave M2's, 2.5 % less): each bleed is half the tail again (F3).
- Start-up: vpc and vcp are pulled low while su is high; a 1.3 pF MIM on vn keeps a fast ramp from
  lifting vn (through MCP4's drain junction in the n-well) and releasing the injector early, and
  a 40 fF MIM from vdd to su lifts su with a fast ramp.

Scratch operating points (plain ngspice, this tree's cells/cgm_bias.spice alone, its ports open
except vdd; kit models: mos_tt with typical passives, mos_ss with wcs passives as the slow corner,
mos_ff with bcs passives as the fast corner; schematic). "Before" is commit 53ab622's cell.

| corner | vdd (V) | Iref before (uA) | Iref after (uA) | k before | k after |
|---|---|---|---|---|---|
| tt, 27 C | 1.08 | 64.2 | 69.7 | 1.047 | 1.082 |
| tt, 27 C | 1.20 | 69.8 | 70.3 | 1.105 | 1.089 |
| tt, 27 C | 1.32 | 74.8 | 70.8 | 1.156 | 1.095 |
| ss, 27 C | 1.08 | 52.7 | 60.9 | 1.006 | 1.084 |
| ss, 27 C | 1.20 | 57.9 | 61.5 | 1.069 | 1.091 |
| ss, 27 C | 1.32 | 62.5 | 61.9 | 1.124 | 1.097 |
| ff, 27 C | 1.08 | 77.6 | 79.5 | 1.082 | 1.075 |
| ff, 27 C | 1.20 | 83.6 | 80.2 | 1.135 | 1.082 |
| ff, 27 C | 1.32 | 89.0 | 80.8 | 1.180 | 1.087 |

From 1.08 to 1.32 V against the 1.2 V value: Iref -0.90 / +0.75 % and k -0.65 / +0.54 % at tt
(before: -8.0 / +7.2 % and -5.3 / +4.6 %); ss -0.94 / +0.78 % and -0.67 / +0.56 % (before -9.0 /
+8.1 % and -5.9 / +5.1 %); ff -0.87 / +0.73 % and -0.62 / +0.52 % (before -7.1 / +6.5 % and -4.6 /
+4.1 %). At tt, 1.2 V: nbias carries 70.3 uA, pbias 70.3 uA (before 70.3 and 68.5: the M2
replica gave M2's current). Before, with Rb taken as v(sb) over M1's current, k read 1.085 (now
1.071). The cell draws 346 uA at tt (308 uA before).
Over the nine points Iref runs from 52.5 uA (slow, -20 C) to 96.2 uA (fast, 85 C); before, 45.1
to 104.5 uA: at 1.08 V the first cut's Iref sagged with M2's Vds, at 1.32 V it rose.

nref, same runs (I0 = the XMNR diode's current, V0 = I0 R0 with R0 read as v(a) over MPF's
current):

| corner, vdd | T (C) | I0 before (uA) | I0 after (uA) | V0 before (mV) | V0 after (mV) |
|---|---|---|---|---|---|
| tt, 1.20 V | -20 | 10.42 | 10.49 | 437.4 | 426.6 |
| tt, 1.20 V | 27 | 10.31 | 10.36 | 435.4 | 423.8 |
| tt, 1.20 V | 85 | 10.26 | 10.30 | 437.5 | 425.5 |
| ss, 1.08 V | -20 | 9.60 | 10.27 | 442.5 | 458.3 |
| ss, 1.08 V | 27 | 9.43 | 10.11 | 436.9 | 453.9 |
| ss, 1.08 V | 85 | 9.28 | 10.00 | 434.2 | 453.2 |
| ff, 1.32 V | -20 | 11.34 | 10.76 | 429.8 | 395.1 |
| ff, 1.32 V | 27 | 11.32 | 10.67 | 431.1 | 394.1 |
| ff, 1.32 V | 85 | 11.41 | 10.68 | 438.9 | 398.1 |

R0 is now 15.5 units (15 in series, the last two in parallel; before 16): with the nref feeds
cascoded they no longer read ~4 % high (their Vsd was ~0.8 V against M3's 0.5 V), and I0 fell to
10.17 uA, which took the trim span at tt to 14.95 mV (signoff sim dac, tt, 27 C; 53ab622's cell
15.15 mV). The half unit brings I0 back to 10.36 uA. V0 at tt holds within +0.7 / +0.4 % of its
27 C value over -20 to 85 C (before +0.5 / +0.5 %). Over process V0 now follows the rppd corner
(its PTAT part is I2 Rb, and Iref no longer rises with the supply at fast), so I0 moves less:
10.1 to 10.7 uA at 27 C (before 9.4 to 11.3 uA).

Least margins Vds - Vdsat (PSP's vdss) over the nine points and the table's supplies, start-up
devices aside (scratch): MC1 25 mV (ff, 1.32 V, 85 C), M1 27 mV (ss, 1.08 V, -20 C), the vcp sink
30 mV (ss, 1.08 V, -20 C), MC2 40 mV (ss, 1.08 V, 85 C); every other device 48 mV or more.
The start-up branch's on-state current is 0.12 % of Iref at ff, 85 C, 1.08 V (0.12 % before).

## 3. Headroom stack (F2)

At tt, 1.2 V, 27 C (sim chain): tail Vds ~0.24 V against Vdsat 0.13 V (nbias unit 64u/1u at
Iref); pair Vds = Vgs_tia - Vs ~0.26 V against 0.16 V; pMOS load |Vds| = 1.2 - 0.72 = 0.48 V,
less the 0.1 V peak swing, against ~0.18 V; bleed |Vds| ~0.74 V. The least margin printed by
the chain bench is 62 to 83 mV. At ss, 1.08 V, 85 C the constant-gm overdrives grow and the
supply drops 120 mV: the stack needs tail 0.15 + pair 0.18 + TIA Vgs 0.45 + step 0.25 +
swing 0.1 + load 0.20 = 1.33 V for the output branch path through the next pair, which does
not fit 1.08 V with 50 mV margins. The slow and fast corners are therefore expected to miss
headroom in this first cut; the chain bench prints margin_mv at every point.

## 4. TIA: Rf, Cf, Cin and the loop (F1)

Gain A = gm_pair (Rf - 1/gm_tia) T/(1+T). With gm_pair ~3.6 mS in place and T ~6.5 (sim loop,
t0_p), Rf = 3.4 kOhm (rppd 2u x 26u) gives 20.1 to 20.2 dB a stage (sim chain). The TIA device
is 24u/0.2u at ~240 to 300 uA, gm ~2.9 mS; its A0 with the pMOS load is below the planned 10,
so the loop gain T is ~6.5 at low frequency and the gain depends on it (open, see 8).
Cin: pair drain (~40 fF), bleed 320u/1u (~150 fF with its overlap), TIA gate (~50 fF), set
sink and DAC switches (~20 fF): about 0.26 pF, above the 0.22 pF budget because the bleed uses
the reference's exact pMOS unit (so that bleed = half the tail holds as the mirror does, F3).
Cf = 20 fF MIM (3.6u x 3.6u) across Rf. Result at tt (sim loop): phase margin 72 to 73 deg a
side, no closed-loop peaking (< 0.01 dB), loop crossover ~150 MHz; bandwidth 236 MHz a stage
driven by a stage and loaded by 1 pF and a stage (sim bw). Q at fast 85 C is not yet run.

## 5. Output common mode and the next pair's window (F3)

Vout,cm = Vgs_tia + I_Rf Rf, with I_Rf = Iset + Idac/2 + (I_pair half - I_bleed). Iset = 5
nref units (~52 uA), Idac/2 = 31.5 Iu ~30 uA, and the bleed (5 pbias units) equals the pair
half (5 nbias units) to the mirrors' accuracy. Chain result at tt (sim chain): output CM 0.72 to
0.73 V each stage, window margins 104 to 112 mV. Iset = V0/R0 x ratio, so Iset Rf = V0 x Rf/R0
holds as V0 does: V0 within 0.5 % from -20 to 85 C at tt, +-4.7 % over ss/ff (scratch, the
reference's nref generator). The input common mode slope of the stage is ~0.55 V/V (tail CLM),
so a first stage biased 0.16 V away from the chain's point settles back within three stages.
The replica (vcm_replica, half scale, no signal) gives the first stage's input bias at 0.73 V.

## 6. Trim unit current and its reference (F4)

Iu = I0/13 from nref, I0 = V0/R0 with R0 a string of the same rppd unit as Rb: Iu Rb holds as
V0 does, so the step 2 Iu/gm = 2 (V0/13)(Rb/R0)/(5 k) moves only with V0 and k. At tt (sim dac):
step 0.490 mV (limit 0.5), span 15.17 mV (limit 15), mean LSB 0.482 mV. The window is 5 %
wide; k moves +-5 % and V0 +-5 % over process, so the corners are expected to miss one side
(first attempt, recorded). A binary DAC's step at mid code carries the mismatch of 32 units
against 31: with long 2u/2u units (sigma ~1 %) the step's sigma is ~8 % of an LSB, so the
mismatch row (0.5 mV, ten seeds) is not expected to hold with a 2 % nominal margin.

## 7. Offset budget (F5, F9)

Raw offset: pair 40u/0.3u halves (sigma_Vt ~1.3 mV each from the kit's mismatch model), the
bleeds and loads referred through Rf and gm_pair: a design target of <= 2 mV sigma; measured
by the cal bench with ten seeds at the slow corner. Residual after trim: LSB/2 = 0.25 mV plus
the comparator's offset divided by the stage gain (8 mV limit, 0.8 mV at the input).

## 8. Current budget

Planned at tt: tail 0.70 mA, two TIA loads 0.74 mA, replica ~0.37 mA, bias 0.31 mA (scratch,
cells/cgm_bias.spice), DAC 0.08 mA, comparator and SAR buffers leakage and switching. Measured
(idd bench, signoff run, schematic): 2.14 mA for one stage with its SAR after done, clock
running (budget 3 mA, limit 6 mA).

## 9. Ports that differ from the first plan

- tia has a port fb (the feedback network's end), tied to in by amp_core, so that the loop
  bench can break the loop between them; it also takes nref for its set-current sink.
- amp_core takes nref and exposes dp, dn (the TIA inputs) for the trim DAC.
- cgm_bias has a third output, nref: the gate of a sink whose current is V0/R0.
- amp has an output vcm, the replica's output common mode, to bias the first stage's inputs.
