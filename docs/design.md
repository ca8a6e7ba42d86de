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

## 3. Headroom stack and the next pair's window (F2, F3; design review R2)

The first cut missed gain at fast 85 C because the output common-mode step S left the next
pair's window. Its stage 2 at seven of the nine points (scratch deck "probe", the chain with
device read-outs, first-cut cells, schematic):

| point | Vgs pair | Vdsat pair | Vdsat tail | Vgs TIA | S | Vdsat load |
|---|---|---|---|---|---|---|
| tt 27 C | 0.488 | 0.167 | 0.132 | 0.486 | 0.261 | 0.171 |
| tt 85 C | 0.489 | 0.203 | 0.160 | 0.473 | 0.298 | 0.203 |
| tt -20 C | 0.492 | 0.143 | 0.112 | 0.498 | 0.240 | 0.146 |
| slow -20 C | 0.516 | 0.128 | 0.106 | 0.532 | 0.200 | 0.135 |
| slow 85 C | 0.506 | 0.183 | 0.153 | 0.507 | 0.241 | 0.191 |
| fast 85 C | 0.478 | 0.224 | 0.166 | 0.440 | 0.346 | 0.214 |
| fast -20 C | 0.467 | 0.156 | 0.116 | 0.462 | 0.286 | 0.156 |

(volts). Let X be the next pair's tail Vds (its input common mode less Vgs_pair) and
D = Vgs_tia - Vgs_pair. With 50 mV each:
- tail: X >= Vdsat_tail + 50 mV (0.216 V at fast 85 C, the highest);
- TIA load at the output's peak: X <= vdd - Vgs_pair - 0.1 V - Vdsat_load - 50 mV (0.233 V at
  slow 85 C, the lowest);
- pair: D >= X + Vdsat_pair + 50 mV - Vgs_pair.
So X has one value that fits all nine points, ~0.22 V, within about +-10 mV, and S = X - D
follows from D. The first cut's S was a difference of mirrored currents (pair half less
bleed, plus set and DAC currents): the pair half carried 5 Iref -12 % at slow -20 C (its tail
at Vds 0.23 V against its diode's 0.4 V) and +4 % at fast 85 C, which moved S from 0.20 to
0.35 V. No mirror fix holds X within +-10 mV over that.

The fix keeps every limit and removes the cause:
- vcm_replica makes X0 = (3/7) I0 4 Rb + Iref Rb (3/7 of I0 and Iref/16 into 8 of Rb's
  units in series) and forces one tail unit's drain to it (since section 5.2: four tail units,
  the same X0 from four times the currents into two strings of four units, 2 % higher). Its first form, X0 = V0/2 (I0 alone
  into the 8 units), was flat over process, while the window's floor (the tail's Vdsat + 50 mV)
  rises from slow to fast and its ceiling falls: at 85 C the margins were 26 to 40 mV at slow
  and 71 mV at fast (margins bench). Iref Rb rises from slow to fast (0.105 to 0.114 V at
  85 C), so the part of X0 that it carries moves X0 with the floor: 57 to 62 mV at the three
  85 C points after the change (margins bench, schematic leaf cells; section 10 has the
  whole run). The replica with a replica pair unit on top at a tail unit's
  current; vcm = X0 + Vgs(pair unit, source at X0, drain near Vgs_tia). A two-stage amplifier
  (pMOS pair at X0, nMOS common source, Miller compensation) closes that loop.
- cmfb holds each stage's output common mode at its own vcm: sense through 8 rppd units a
  side, nMOS pair (4u/2u) with a pMOS mirror, its output pcm drives a trimmed part of each
  bleed (16 of 168 fingers). So every pair's input sits at vcm and its tail at X0, at every
  corner; the trimmed bleed carries 22 to 46 uA over the nine points (scratch deck "probe").
  The error amplifier first drove nMOS set sinks: its drains then sat 0.33 V apart and the
  0.5 um pair read that as 18 mV of offset (drain-induced barrier lowering; fast -20 C);
  on the bleed both its drains sit a pbias-density Vsg below vdd and the offset fell to 2 mV.
- the TIA device is 16u/0.15u (8 fingers): D = +50 to +100 mV at every point (Vgs_tia 0.515 V
  at 450 uA at ff 85 C, 0.56 V at 300 uA at tt 27 C: scratch sweep of candidate devices).
The two loops are broken in the cmloop bench (the project's row cm_phase_margin).

## 4. TIA: Rf, Cf, Cin and the loop (F1)

Gain A = gm_pair (Rf - 1/gm_tia) T/(1+T). Rf is 12 of Rb's rppd unit (three strings of four,
8/3 Rb, ~3.5 kOhm), so Rf/Rb is a count of units and the units' end resistance is the same
share of both (design review R7). The TIA device (16u/0.15u, ~300 uA at tt) has gm ~3.3 mS;
the low-frequency loop gain T is ~4.2 at tt (margins bench, estimated from the operating
point; the loop bench's Middlebrook t0_p 4.14 agrees), lower than the first cut's ~6.5: the
short L that lifts Vgs_tia (section 3) lowers its output resistance. Cf = 20 fF MIM. The loop
bench injects both sides at once in antiphase, so that the common-mode loop is not excited.
Cin: pair drain, bleeds (168 fingers of 2u/1u), TIA gate, set sink, DAC switches and the
core's wiring (the drawn core's extraction: see section 10).

## 5. Output common mode: the loop and its replica

vcm and the output common mode are 0.70 to 0.74 V over the nine points, equal within 2 mV
(scratch deck "probe"); see the results table of section 10 for the signed-off figures.
The chain prints each stage's output CM and the step S = Vout - Vin of its TIA; the margins
bench prints the least Vds - Vdsat (headroom row) and the window margins (cm_window row).

### 5.1 Each stage's loop on the next pair's vcm (design review R10)

Until the review of the landed stage each stage's loop held its outputs at its OWN vcm. Under
mismatch every stage has its own reference and replica, so the stages part: ten chain seeds
at slow -20 C put the output common modes at 0.668 to 0.725 V (section 11.4), and a pair then
sat at the previous stage's level, up to 41 mV from where its own replica puts it.

Two ways were open: a reference input on each stage's loop fed from the next stage's vcm, or
one reference and replica for the whole chain. The first is built: amp has a port vref, the
target of its loop (cells/cmfb.spice's vref input, a gate: no current), and a chain ties stage
k's vref to stage k+1's vcm; the last stage ties it to its load's vcm when the load is a stage,
else to its own vcm. Reasons:
- each pair of the chain then sits where its own replica puts it, whatever the other stages'
  references do: the only common-mode error left at a pair is its own replica against itself
  (one pair unit on one tail unit of the same stage) and the upstream loop's offset;
- the stage stays one self-contained block with its own bias (one cell, one layout, one
  datasheet), where one chain-wide reference would need a second kind of stage that takes its
  bias from outside, and bias lines across the chain;
- the cost is a pin and a wire, and one more gate on each vcm.
Every bench that cascades stages ties them so (chain, chain_cal, noise_cal, margins, bw, hd3,
dac, noise, loop, cmloop, func, cal, idd, the model's runs), and the margins bench runs with ten
seeds at slow, -20 and 85 C (rows headroom_mismatch and cm_window_mismatch, section 11.5).

### 5.2 The pair's window under mismatch

A new draw. ngspice takes the mismatch of every device from one random sequence in netlist
order, so a device added to the stage moves the draws of every device after it: the later
blocks of its stage and every later stage. With cmp_lp in amp
(section 13.4) the ten seeds at slow 85 C put stage 2's pair of seed 2 at 46.7 mV from the
floor of its window, under the row cm_window_mismatch's 50 mV (CI's run of `.ci/run` at
2fb5ac5, margins; 53.3 mV at least with the earlier draw). The row had held by the draw:
its 40 values at 85 C spread with a sigma near 7 mV about a nominal 60.9 mV.

Where it comes from (that pair, scratch runs of the same seed with the operating point
printed): its tail's Vds is 0.206 V against 0.217 V nominal, its Vdsat 1.3 mV lower; X0 is 7.3
mV low, because this stage's reference runs 6 % low (tail 0.635 mA against 0.675 mA) and X0
carries Iref Rb, which follows Iref fully where the tail's Vdsat follows it a fifth as much;
the replica's amplifier and the stage before it (its loop's offset) add the rest. Scaling the
replica's devices one group at a time on the same draw (the devices keep their count, so their
draws stay): the replica's pair units, its amplifier's pair and the upstream loop's error pair
at four times their area took the value from 46.7 to 50.8 mV (with the amplifier's mirror at
four times its area too the replica loop's margin fell to 59.6 deg at fast 85 C, so the mirror
stays as it was: 49.1 mV); the X0 generator (I0's copy, its mirror, Iref's fingers and the
string) at four times its area and its density added 0.9 mV; the loop's sense resistors at four
times their area, nothing. Iref's own spread, the largest term, is the reference's
(section 2), left to the reference's units (design review R17).

The change kept: vcm_replica with four pair units on four tail units and its amplifier's pair
at 16u/1u; its X0 generator at four times its area and density (four nref units, a 28:12
mirror, Iref/4 into two strings of four units); the strings' units 2 % longer than Rb's, X0 up
some 4 mV; cmfb's error pair at 8u/4u. `signoff sim signoff/amp.toml margins --corner
tt,slow,fast --samples 10` and `cmloop --corner tt,slow,fast` with the cells of baada35
(schematic core in margins, extracted core in cmloop):

| figure | before (CI's run at 2fb5ac5) | after |
|---|---|---|
| cm_window_mismatch, least of 40 values at slow 85 C | 46.7 mV (seed 2, stage 2) | 52.2 mV (seed 2, stage 2; 52.4 mV at fast 85 C) |
| its sigma at slow 85 C | ~7 mV | 6.3 mV |
| headroom, nominal, slow 85 C (row >= 50 mV) | 56.7 mV | 51.2 mV |
| cm_window, nominal, slow 85 C | 60.9 mV | 64.5 mV |
| headroom_mismatch, least at slow 85 C (pending) | 32.8 mV | 29.5 mV |
| replica loop's and output CM loop's phase margin (row >= 60 deg) | 73.3 deg or more | 67.8 deg or more |

The lower window and the load's headroom share one span of vcm at slow 85 C (about 117 mV over
the two 50 mV margins), and X0's level trades one for the other; the 2 % puts both rows' nominal
and the window's mismatch row over their limits by 1 to 2 mV. What would widen the span under
mismatch is a smaller spread of Iref (the reference's units) or an X0 that follows Iref only as
much as the tail's Vdsat does (design review R17).

## 6. Trim unit current and its reference (F4)

Iu = I0/13 from nref, I0 = V0/R0 with R0 a string of the same rppd unit as Rb: Iu Rb holds as
V0 does, so the step 2 Iu/gm = 2 (V0/13)(Rb/R0)/(5 k) moves only with V0 and k. At tt (sim dac):
step 0.490 mV (limit 0.5), span 15.17 mV (limit 15), mean LSB 0.482 mV. The window is 5 %
wide; k moves +-5 % and V0 +-5 % over process, so the corners are expected to miss one side
(first attempt, recorded). A binary DAC's step at mid code carries the mismatch of 32 units
against 31: with long 2u/2u units (sigma ~1 %) the step's sigma is ~8 % of an LSB, so the
mismatch row (0.5 mV, ten seeds) is not expected to hold with a 2 % nominal margin.

### 6.1 Trim: attempts two and three

What sets the step over PVT. Step = 2 Iu / gm_pair. With Iu an exact copy of I0 (a
behavioural source, Iu = I0/13, fed by a copy of MNR whose drain is held at V(nref); scratch,
the dac bench's codes 0, 31, 32 and 63) the LSB runs from 0.357 mV (fast, -20 C) to 0.452 mV
(slow, -20 C): 1.27 to 1, where the two rows together allow 1.05 to 1 (0.476 to 0.5 mV). At
27 C it is process: slow +11.5 %, fast -5.7 % against tt; 1/k alone gives +8.7 and -3.3 %
(section 2) and V0 moves the same way. At fast 85 C the pair's gm in the stage falls (gain
8.2 V/V) and the LSB is 14 % above fast -20 C. A DAC whose one input is nref can only scale
I0, so trim_step is out of reach for any such DAC; the first attempt spread less (0.465 to
0.502 mV) only because its mirrors' drain voltages followed vdd and V(nref), which the three
corners tie to the process (a slow part at 1.32 V would reverse it).

What sets it over mismatch (slow, -20 C, ten seeds, scratch, the ideal copy with no mismatch
of its own): the LSB's scale moves 0.424 to 0.479 mV (sigma 3.8 %) from outside the DAC, the
constant-gm core (k and Iref, ~2.5 %) and MNR (4u/2u, ~2 %). trim_step_mismatch leaves 5 %
above a nominal 0.476 mV, so even an ideal DAC would pass all ten seeds about half the time.
Inside the DAC a binary array's mid-code step carries sqrt(63) sigma_u; a unit of the first
attempt (2u/2u at gm/Id ~25) had sigma_u ~4.5 % (bit 0's weight error over ten seeds at tt).

Attempt two (sim dac, schematic): units are strings of MNR's own 2u/2u finger, nine levels of
4u/2u, gates on nref (no mirror of the DAC's own); the switches are the units' cascodes at one
density (1u/1u a unit, gates at vcas ~0.6 V), units' drains ~0.25 V (9 rppd units under a
replica switch); Iu ~I0/9.7 set for span at fast -20 C. Gate area 4.7e3 um^2 (units 4536,
switches 126; the first attempt 330). Standing current 63 Iu = 67.4 uA at tt 27 C with the
TIA inputs at 0.5 V (scratch, DAC alone): ~+10 % on the first attempt's (estimated from
the two LSBs at tt 27 C, 0.527 and 0.481 mV, on the same pair; not measured directly).

| corner | T (C) | step (mV) | code | span (mV) | LSB (mV) | largest bit error |
|---|---|---|---|---|---|---|
| tt | -20 | 0.523 | 60 | 16.45 | 0.522 | -0.05 % (bit 1) |
| tt | 27 | 0.528 | 31 | 16.59 | 0.527 | -0.05 % |
| tt | 85 | 0.554 | 34 | 17.41 | 0.553 | -0.08 % |
| slow | -20 | 0.590 | 31 | 18.54 | 0.589 | -0.08 % |
| slow | 27 | 0.578 | 33 | 18.15 | 0.576 | -0.10 % |
| slow | 85 | 0.578 | 27 | 18.05 | 0.573 | -0.21 % (bit 0) |
| fast | -20 | 0.484 | 28 | 15.21 | 0.483 | -0.05 % |
| fast | 27 | 0.506 | 29 | 15.91 | 0.505 | -0.06 % |
| fast | 85 | 0.568 | 31 | 17.85 | 0.567 | -0.07 % |

Ten seeds at slow -20 C: step 0.579 to 0.644 mV, LSB 0.547 to 0.620 mV, step/LSB 1.010 to
1.076 (codes 23 to 40), bit errors within -1.46 to +0.94 % (bit 0 sigma 0.6 %: sigma_u ~0.6 %).
Still missed: the step is the LSB at every point (bit errors under 0.25 %), and the LSB follows
I0/gm_pair (1.22 to 1 here: the unit strings take ~3.5 % of the 1.27 out); the seeds add the
reference's scale (-7 to +5 %) and up to 7.6 % of binary DNL.

Attempt three: the same units, switches and bias, segmented 4 + 2: b5..b2 drive fifteen
segments of four units through a thermometer decoder (static CMOS at vdd, 19 um^2 of gate),
b1 and b0 stay binary, so a code step moves at most 4 units against 3 (sigma ~2.6 sigma_u, not
7.9). Gate area 4.7e3 um^2; standing current as attempt two. The dac bench was not run on it:
with the decoder each operating point took ~1 min on the shared machine, over an hour a point.
Its figures are scratch runs of the DAC alone (cgm_bias and trim_dac, TIA inputs held at
0.5 V, all 64 codes, step in LSB of the DAC's own current): at the nine points its LSB current
equals attempt two's within 0.01 % (0.958 to 1.217 uA) and its largest step is 1.0000 LSB,
so the bench's nine-point figures of attempt two stand for it (step = LSB, 0.484 to 0.590 mV).
Ten seeds at slow, -20 C (same deck): largest step 1.013 to 1.039 LSB (codes 3 to 39), where attempt two
gave 1.013 to 1.066 LSB in the same deck: the worst excess falls from 6.6 to 3.9 %, the rest
is the largest of 63 steps, each with its own draw. With the reference's scale (-7 to +5 % over the bench's seeds) the seeds'
step would be ~0.56 to 0.64 mV (estimate, not a bench figure). Still missed, for the reason
above: the LSB at slow is 0.589 mV once the span holds at fast -20 C.

Reachable? trim_span: yes, met at all nine points in both attempts (least 15.2 mV, fast
-20 C). trim_step: not with a trim current taken from I0 = V0/R0; best figure 0.590 mV
(slow, -20 C; attempt two on the bench, attempt three the same by the DAC-alone runs), set by
I0/gm_pair. trim_step_mismatch: not while the nominal
step at slow is ~0.59 mV; best figure 0.644 mV (attempt two on the
bench, seed 9). What would bring both within reach: a trim
current that follows the pair's gm, Iu = gm(replica of a pair unit at Iref) x Vs with Vs a
voltage fixed by resistor ratios: k, Iref and the core's mismatch then cancel against the
pair, and the step holds as Vs does; Vs must then hold +-2 % over the nine points, which V0
(+-4.7 % over process, sg13_lv devices only) does not yet. That needs a change of the
reference's trim output (not of this DAC), and a larger MNR (its 4u/2u gives ~2 % of LSB
sigma).

What the stage carries: the first attempt's binary array (one 2u/2u unit finger, 13-finger
diode behind a pMOS mirror from nref), with every switch pair at one current density (0.5u of
switch a unit, design review R5), which brought each bit's weight error within -1.2 to +0.1 %
at slow -20 C and within 0.25 % at tt and fast -20 C (sim dac, new core, schematic). Its span
holds at fast -20 C (15.23 mV) without a new step-down. Attempt three's segmented array was
not kept: its steps match better, but its scale, which is what misses, is the same, and its
263 more devices a stage made every transient of the stage 3.4 times slower (400 ns of the
func deck: 58 s against 17 s, scratch run, tt), which the whole-circuit runs in CI cannot
carry (func ~35 min a corner, cal ten times that).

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

- tia has a port fb (the feedback network's end); amp_core brings both out as fbp, fbn, and
  amp straps them to dp, dn, so the loop bench breaks the loop in the drawn core (design
  review R8). tia takes nref for its set sink and pcm for its trimmed bleed.
- amp_core: vdd vss inp inn outp outn dp dn fbp fbn nbias pbias pcm nref; dp, dn (the TIA
  inputs) for the trim DAC.
- cmfb (new): vdd vss outp outn vref pcm nbias, the output common-mode loop.
- vcm_replica: vdd vss vcm fbr nbias pbias nref; fbr is the replica pair unit's gate, strapped
  to vcm in amp, so the cmloop bench breaks the replica's loop there.
- cgm_bias has a third output, nref: the gate of a sink whose current is V0/R0.
- amp has an output vcm, the input common mode the pair wants, which also sets every stage's
  output common mode through cmfb; bias the first stage's inputs from it.

## 10. Floor plan and wire loads (design review R1)

One stage, as the estimates assume (the core as drawn; the rest placed, not drawn):

```
            north: strongarm (~15 x 15 um), on outp/outn
   +----------+ +--------------------------------------------+ +------------+
   | cgm_bias | | amp_core (drawn, ~330 x 52 um): tail | pair | | cmfb       |
   | ~40 x 40 | | | TIA nMOS, Rf, Cf | pMOS bleeds and loads   | | ~25 x 25   |
   |  (west)  | | p side above the axis, n side below          | | vcm_replica|
   +----------+ +--------------------------------------------+ | ~30 x 30   |
            south: trim_dac (~30 x 40 um), on dp/dn               +------------+
```

Routed nets and their estimated wire capacitance (Metal2/Metal3 at ~0.12 fF/um: Magic's
SG13G2 extraction table gives ~0.075 fF/um to substrate for a 0.3 um Metal2 wire, and
neighbours and crossings add the rest), each in the level that joins the blocks:
- in amp: dp, dn to the DAC ~40 um (4.8 fF each); outp, outn to the comparator, the
  common-mode sense and the output pin ~90 um (10.8 fF each); nbias ~100 um (12 fF); pbias
  ~100 um (12 fF); nref ~120 um (14.4 fF); pcm ~40 um (4.8 fF); vcm ~50 um (6 fF); cmp_clk,
  dec and b0..b5 ~40 um each (4.8 fF);
- in the linear benches: the stage-to-stage wire ~50 um a side (6 fF);
- inside each undrawn block (cgm_bias, trim_dac, strongarm, cmfb, vcm_replica), in its own file:
  every net that runs between devices that do not abut, from the block's outline above (gate
  lines across arrays 60 to 80 um, 7.2 to 9.6 fF; local nets 8 to 25 um, 1 to 3 fF); nets
  between abutting devices of a stack and inside resistor strings carry none;
- in amp_core and gm_pair (schematic only; the drawn core's extraction replaces them): dp,
  dn, outp, outn, the bias gates across the arrays and the tail node, from a first estimate
  of 30 to 60 um a net. The drawn core carries 69.1 fF of wiring on dp and 69.6 fF on
  dn (balance 0.70 %; `signoff run signoff/amp_core.toml`, Magic's C-only extraction), against
  107 fF in its first draw with the bleeds resized: the schematic's estimate was low by several
  times. Every bench of signoff/amp.toml that holds amp_core simulates the extraction (merged
  fingers, 44 devices), so gain, bandwidth, HD3, noise and the loop rows are judged on the drawn
  core.

## 11. Corners, supply, crossings and mismatch (design review R2, R4)

The supply, crossing and seed records (11.2 to 11.4) ran before the wire estimates inside the
undrawn blocks went in (commit c006017); in the signoff run those estimates moved no figure of
the chain or the margins bench, and the others by at most 0.5 MHz, 0.2 deg, 0.1 dB or 3 ns.

### 11.1 The nine points

k, each chained stage's gain, its step S (output CM less input CM of each TIA, step_mv), the
output CM and the loop gain T: `signoff run signoff/amp.toml` at commit f48bb06, the chain on
the drawn core's extraction (the CI run at c006017, with the estimates inside the undrawn
blocks, prints the same figures for these columns). The chain bench cannot read T on the extraction (its devices are
renamed), so T is the margins bench's estimate from the operating point of stage 1's p side
(schematic leaf cells, same run) beside the loop bench's Middlebrook t0_p (extracted core).

| corner | T (C) | k | stage gain (dB) | S (mV) | out CM (V) | T (margins) | t0_p (loop) | headroom (mV) | window (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 1.094 | 20.33 / 20.33 / 20.33 | 68 to 70 | 0.663 | 4.94 | 4.83 | 77.6 | 77.6 |
| tt | 27 | 1.089 | 20.39 / 20.39 / 20.39 | 86 to 87 | 0.670 | 4.51 | 4.40 | 69.7 | 69.7 |
| tt | 85 | 1.074 | 20.30 / 20.30 / 20.30 | 115 | 0.689 | 3.93 | 3.85 | 62.0 | 62.0 |
| slow | -20 | 1.086 | 20.08 / 20.08 / 20.08 | 65 to 66 | 0.697 | 4.99 | 5.01 | 76.1 | 76.1 |
| slow | 27 | 1.083 | 20.17 / 20.17 / 20.17 | 80 to 81 | 0.703 | 4.55 | 4.56 | 68.4 | 68.4 |
| slow | 85 | 1.071 | 20.15 / 20.15 / 20.15 | 106 to 107 | 0.719 | 3.97 | 3.96 | 56.8 | 60.9 |
| fast | -20 | 1.095 | 20.56 / 20.56 / 20.56 | 72 to 74 | 0.627 | 4.94 | 4.78 | 77.5 | 77.5 |
| fast | 27 | 1.087 | 20.56 / 20.56 / 20.55 | 91 to 92 | 0.636 | 4.48 | 4.36 | 69.3 | 69.3 |
| fast | 85 | 1.068 | 20.31 / 20.31 / 20.31 | 122 to 123 | 0.658 | 3.79 | 3.71 | 61.3 | 61.3 |

The gain spans 20.08 to 20.56 dB (the design target 19.0 to 21.0 dB, the limit 18.5 to
21.5 dB): k moves 1.068 to 1.095 and T 3.7 to 5.0, and A = gm_pair (Rf - 1/gm_tia) T/(1+T)
carries both. The first cut spanned 17.03 to 20.89 dB (its fast 85 C stage 3).

### 11.2 Supply, and passives against transistors

The chain at tt, 27 C, at the supply's ends (`make crossings`, its supply part: `signoff sim
signoff/amp.toml chain --corner tt --at temp=27 --at vdd=1.08,1.32`, extracted core), and at
the two crossings that set the passives' corner against the transistors' (`make crossings`):

| case | vdd (V) | T (C) | k | stage gain (dB) | S (mV) | out CM (V) |
|---|---|---|---|---|---|---|
| tt | 1.08 | 27 | 1.082 | 20.26 / 20.26 / 20.26 | 81 to 82 | 0.663 |
| tt | 1.20 | 27 | 1.089 | 20.39 / 20.39 / 20.39 | 86 to 87 | 0.670 |
| tt | 1.32 | 27 | 1.095 | 20.50 / 20.50 / 20.50 | 90 to 91 | 0.676 |
| ss transistors, bcs passives | 1.08 | -20 | 1.065 | 19.97 / 19.97 / 19.97 | 72 to 73 | 0.728 |
| ff transistors, wcs passives | 1.32 | 85 | 1.093 | 20.49 / 20.50 / 20.50 | 108 to 110 | 0.615 |

From 1.08 to 1.32 V, k moves 1.2 % and the gain 0.24 dB; the first cut's k moved 9 % (1.035 to
1.129, design review R4). The tt row at 1.20 V is the signoff run's (section 11.1).

### 11.3 Crossings

Each block's shortest bench once at the crossings that the ranges allow beyond the three
corners (`make crossings`, records/crossings.toml, nominal devices, signal core extracted;
margins by the same configuration and corners, `signoff sim records/crossings.toml margins`):

| bench | slow, cold, 1.32 V | fast, hot, 1.08 V | ss + bcs, 1.08 V, -20 C | ff + wcs, 1.32 V, 85 C |
|---|---|---|---|---|
| chain: stage gain (dB) | 20.33 | 20.06 | 19.97 | 20.50 |
| bw: -3 dB (MHz) | 204.1 | 234.3 | 249.3 | 198.0 |
| hd3 (dBc) | -54.7 | -56.0 | -55.4 | -55.0 |
| noise (nV/rtHz) | 5.04 | 5.32 | 4.66 | 5.67 |
| loop: PM (deg) / peaking (dB) | 72.5 / 0.29 | 83.8 / 0.03 | 75.6 / 0.19 | 83.1 / 0.02 |
| cmloop: PM (deg) | 77.4 | 75.3 | 75.6 | 77.1 |
| dac: span / step (mV) | 18.39 / 0.588 | 15.06 / 0.480 | 16.49 / 0.537 | 14.86 / 0.473 |
| startup: 10 ns ramp (ns) | 505 | 631 | 466 | 687 |
| comp: offset (mV) / decision at 1 mV (ns) | -0.05 / 2.25 | -0.05 / 3.22 | -0.05 / 3.38 | -0.05 / 2.46 |
| margins: headroom / window (mV) | 86.8 / 86.8 | 52.6 / 52.6 | 81.7 / 81.7 | 54.2 / 54.2 |

Every block works at every crossing. Two rows miss there, both trim rows: trim_span at fast
transistors with high-sheet passives (14.86 mV) and trim_step at the slow crossings (0.537 and
0.588 mV). Their cause is the trim rows' own (section 6.1): the LSB comes from I0 = V0/R0 and
moves with V0 and 1/k against gm_pair; they stand in signoff/pending.

### 11.4 The chain with mismatch, ten seeds

`make chain-seeds` (records/chain_seeds.toml: the chain bench with ten fixed seeds at the slow
corner, 1.08 V, -20 C, the specification's mismatch condition; extracted core, each stage
trimmed by the bench's search):

| seed | stage 1 (dB) | stage 2 (dB) | stage 3 (dB) | out CM 1 / 2 / 3 (V) |
|---|---|---|---|---|
| 1 | 20.64 | 20.16 | 20.14 | 0.725 / 0.703 / 0.697 |
| 2 | 20.42 | 20.33 | 20.28 | 0.710 / 0.715 / 0.700 |
| 3 | 19.67 | 20.14 | 19.99 | 0.692 / 0.703 / 0.692 |
| 4 | 19.85 | 20.02 | 19.98 | 0.686 / 0.698 / 0.681 |
| 5 | 20.49 | 20.42 | 20.05 | 0.711 / 0.709 / 0.692 |
| 6 | 19.00 | 20.26 | 20.16 | 0.668 / 0.709 / 0.689 |
| 7 | 19.84 | 20.30 | 20.16 | 0.690 / 0.701 / 0.701 |
| 8 | 20.63 | 19.48 | 20.13 | 0.704 / 0.676 / 0.700 |
| 9 | 20.05 | 19.81 | 20.13 | 0.702 / 0.687 / 0.696 |
| 10 | 20.26 | 20.36 | 20.51 | 0.712 / 0.710 / 0.714 |

Every stage of every seed lies within 18.5 to 21.5 dB (19.00 to 20.64 dB). A miss of the run:
seed 5 counts as failed, as one operating point of stage 2's trim search (of 21) did not
converge; its bit kept the search's trial value and its figures stand as printed, not judged.
This record and part of the crossings' runs used a trim search that read the supply's level
from its source instead of a first operating point (since reverted); the nominal slow points
of this run equal the signoff run's to the printed digits.
The gain moves more with mismatch (-1.1 to +0.6 dB about the nominal 20.08 dB) than over the
nine points. Not yet traced: the lowest stage (seed 6, stage 1) also has the lowest output CM
(0.668 V against ~0.70 V), which points at the mismatch of its CM loop or of its bleeds.

### 11.5 Margins with mismatch, each stage's loop on the next pair's vcm (design review R10)

The margins bench (benches/margins.sp: three stages from cells/amp.spice, with the schematic
core where it reads devices by name, each stage's vref on the next stage's vcm, the last on its
load's) with ten mismatch seeds at slow, -20 and 85 C: rows headroom_mismatch and
cm_window_mismatch (>= 50 mV). Figures of CI's signoff run at 5b5c3ca (the schematic core):

| row | slow -20 C | slow 85 C | values under 50 mV |
|---|---|---|---|
| headroom_mismatch (each stage's least Vds - Vdsat at the peak swing) | 67.9 to 89.0 mV | 26.0 to 67.8 mV | 10 of 30 at 85 C |
| cm_window_mismatch (each pair's input CM inside its window) | 67.9 to 93.9 mV | 53.3 to 77.3 mV | none |

The windows hold: each pair now sits where its own replica puts it. Before the change (each
loop on its own stage's vcm; a scratch run of the same ten seeds at slow 85 C) the least window
was 41.8 mV. The headroom does not: the TIA load keeps vdd - vcm(next) - 0.1 V - Vdsat, 57 mV at
slow 85 C without mismatch, and vcm moves 0.29 V per unit of its stage's relative Iref, whose
sigma is 4.5 % at slow 85 C (scratch run of the reference and replica, 20 seeds: vcm sigma
14.9 mV, 0.90 correlated with Iref). The row stands in the pending list with its first attempt
and the analysis (failures: headroom under mismatch).

Side effect on the loop bench. With the stage under test's loop on the load stage's vcm, the
loop bench's per-side closed-loop peaking at slow 85 C is 0.567 dB on side p and 0.008 dB on
side n (CI's run at 5b5c3ca; before the change 0.249 dB was the worst of the nine points):
the two sides' gains at 10 MHz differ by 0.66 dB. Scratch runs at slow 85 C (the loop bench's
deck with probes): in the small-signal run the load stage's differential output is some 1000
times the drive, 0.3 % of it appears at its own vcm (3.0 per volt of drive), which is now the
stage under test's vref, and the stage under test's output common mode follows it (2.1 per
volt, against 103.5 differential). With the loop on the stage's own vcm the same deck gives
0.04 and 0.06 dB and equal sides. At the chain's real swing (0.4 Vpp at stage 3) that path
leaves about 1 mV of common mode at the previous stage's outputs, which the next pair rejects.
The loop that the new wiring closes between stages (the stage's output common mode, the load
stage, its vcm, back to the stage's vref), broken at vref by voltage injection (scratch runs,
nominal devices), has a gain of -47.7 dB at 1 MHz, -31.9 dB at 10 MHz and at most -17.3 dB up
to 10 GHz at slow -20 C (slow 85 C, tt 27 C and fast 85 C within 1.7 dB of it): it does not reach 0 dB, so it sets no
stability limit. The output common-mode loop's own margin (cmloop, broken at pcm) is 73.3 deg
or more at the nine points (75.0 before).

The raw offset. The cal bench's raw offset before trim with mismatch is -2.87 to +4.55 mV
over the ten seeds at slow, sigma 2.05 mV (CI's signoff run at 5b5c3ca), against sigma 1.48 mV
in CI's signoff run at c006017. The change is a new mismatch draw, not the vref wiring: the
same change split amp into amp and amp_rest, which moves every device's draw for the same
seed, and on the same seeds vref on the stage's own vcm and on the next stage's vcm agree
within 25 uV (the design review after the chain's repairs, its scratch runs; not rerun here).
A device added to the stage moves the draws of every device after it in the netlist (the
later blocks of its stage and every later stage: section 5.2); the cal bench's raw offset,
drawn in stage 1's core before cmp_lp, kept -2.86 to +4.56 mV, sigma 2.05 mV (CI's signoff run
at 91dfac6).
The trim's reach (15.8 mV or more) covers over 7 sigma of either draw.

## 12. The model (model/amp_model.sv)

One stage as its differential half-circuit: node 1 is the TIA input (dp), node 2 its output.
The pair sinks i_s = gm_pair/2 s(vid + vos) + i_trim(code)/2 at node 1; the TIA is the two
node equations with the feedback admittance gf + s cf between them, the device's gm_t from
node 1 into node 2, and each node's own conductance and capacitance (g1, c1; g2, c2, the
latter with the 1 pF and the next stage). Its DC gain

    A0 = gm_pair (gm_t - gf) / ((g1 + gf)(g2 + gf) + gf (gm_t - gf))

is gm_pair (Rf - 1/gm_t) T/(1 + T) with T = gm_t/g2 when g1 = 0; g1 (the pair's and the
bleeds' output conductance, ~0.29 mS at tt) is as large as gf here and costs 1.2 dB against
g1 = 0, so the model keeps it. s(x) is the stage's closed-loop DC transfer from the transistor
sweep, centred on the pair's own zero and scaled to unit slope: it carries the compression and
leaves the small-signal gain to the equations. The comparator decides the sign of the output
plus its offset at each rising edge of cmp_clk, after the decision time of its block run.
Integration is trapezoidal at a fixed step (5 ps for the gain, 20 to 50 ps in the longer runs,
250 ps in the calibration under noise, 12.2).

Comparator path (the strap lp, cells/cmp_lp.spice): with set_lp(1) the comparator decides the
sign of yf + cmp_vos, where yf is (outp - outn) through a first-order low pass of tau =
lp_tau_ns:

    yf(t + DT) = a yf(t) + (1 - a) x(t + DT) + (a - (1 - a) tau/DT) (x(t + DT) - x(t)),
    a = exp(-DT/tau),  x = outp - outn

exact for an output linear over the step (the trapezoidal rule's own assumption), so the step
needs no margin against tau. Off by default (lp low: the comparator on the outputs, as
before); a parameter file without the lp_tau_ns line loads, and set_lp(1) then stops the run.
tests/cases/lp_tb.sv checks it (tests/test_model_tools.py): a step at the input is covered to
1 - 1/e one tau later, and a comparator set at half the step decides tau ln 2 after it.

Noise (design review R9): the stage's input-referred density vn, the noise deck's figure at
10 MHz on the transistors, is a seeded Gaussian source added to vid at the pair's input, so
that the model's own poles shape it: one sample a step of variance vn^2/(2 DT), white with
one-sided density vn^2 to the step's Nyquist frequency; the trapezoidal step takes the input
as the mean of two samples (a cos^2(pi f DT) roll-off), so the source's -3 dB band is 1/(4 DT).
noise_bw, the band below which 98 % of the transistors' output noise power lies (1 kHz to
20 GHz), must lie inside it, or the model stops the run. Each instance has its own seed, set
by the bench (set_noise; the standard's $dist_normal, whose C code IEEE 1364 gives, so that a
seed gives the same samples in any simulator that follows it); off unless a bench turns it on,
and a parameter file without the two noise lines still loads (the SAR bench's). What the
source leaves out: the transistors' input-referred density is not white: 7.8 nV/rtHz at
1 MHz (flicker, corner near 3 MHz at tt), 5.09 at 10 MHz, 4.8 from 30 to 300 MHz, rising
above (the pair's gain falls); the model takes 5.09 flat, hence its 5 to 6 % more output noise
than the transistors' below, and it has no flicker term (12.2).

The model bench (`model`, tools/model_bench.py, every corner; CI runs it) simulates the blocks
through signoff's header and netlist (the extracted core, the other blocks' schematics):

- benches/model_params.sp: the stage laid out flat with a 1 F capacitor and a zero-volt port on
  each of dp, dn, outp and outn (open at DC, a short at 10 MHz). Driving dp (outp held) gives
  Y11 and Y21, driving outp (dp held) Y12 and Y22, the gates driven with both held give the
  pair's current: gf = -Re Y12, cf = -Im Y12/w, g1 = Re Y11 - gf, gm_t = Re Y21 + gf,
  g2 = Re Y22 - gf, c1 and c2 likewise (lp low, the comparator on the outputs through
  cmp_lp's bypass); then the DC sweep of vid (+-0.3 V at the gates) and the trim DAC's
  differential current at all 64 codes (zero-volt ammeters into dp and dn). The lp run: lp
  high, the StrongARM parked behind cmp_lp with its wire estimate as in amp, outp driven from
  10 kHz to 100 MHz (.ac, 50 points a decade): (cip - cin)/(outp - outn) gives lp_tau_ns =
  1/(2 pi f3), f3 its -3 dB point against 10 kHz, interpolated on 1/|H|^2 in f^2 (exact for one
  pole); the run fails unless the phase there is -45 +- 5 deg (model_bench.lp_tau).
- benches/model_cmp.sp: the StrongARM's decision time at 1 mV.
- benches/model_gain.sp: the transistor gain at 10 MHz of one `amp` (a run of its own).
- benches/model_bw.sp: the bw bench's set-up as a run of its own (stage 2 driven by stage 1,
  loaded by stage 3, 1 pF and the wire on every output, codes by the shared trim search): the
  transistors' -3 dB bandwidth, a figure the 10 MHz Y-parameters were not fitted to (R13).
- benches/model_noise.sp: the noise bench's set-up, .noise: vn at 10 MHz (noise_vn) and the
  output density from 1 kHz to 20 GHz, 50 points a decade (noise_bw, and the band integral of
  the check below). noise_vn and noise_bw go into params.txt.

Then it runs the model (model/tone_tb.sv, Icarus): 1 mV at 10 MHz (gain_err_db); 1 mV at nine
frequencies from 0.8 to 1.2 times the equations' -3 dB frequency, 80 ns at 5 ps steps, ten
whole periods each, and takes the crossing of its 10 MHz gain less 3 dB, interpolated in log f
(the bw bench's definition): bw_err_pct, the model's bandwidth less the transistors', in per
cent of theirs (the project's row model_bw, +-10 %); and one stage with quiet inputs and its
noise on (seed 20261226, 20 us at 50 ps steps, output sampled each ns): its output rms against
the transistors' output noise integrated over the same band, 1/T = 50 kHz to 1/(4 DT) = 5 GHz.
Figures of `make model-corners` (signoff sim, extracted core, amp's wire estimates on the
stage's nets, at 17058ce, cmp_lp in the comparator's path; the tt run is `make model-params`'s,
which wrote model/params_tt.txt):

| figure | tt 27 C | slow -20 C | fast 85 C |
|---|---|---|---|
| model gain at 10 MHz (dB) | 20.392 | 20.079 | 20.309 |
| transistors, separate run (dB) | 20.394 | 20.079 | 20.311 |
| gain_err_db | -0.0018 | -0.00005 | -0.0028 |
| model's -3 dB, its tone runs (MHz) | 228.2 | 211.7 | 246.7 |
| transistors, model_bw.sp (MHz) | 217.7 | 203.5 | 235.5 |
| bw_err_pct (row model_bw, +-10 %) | +4.84 | +4.04 | +4.75 |
| noise_vn at 10 MHz (nV/rtHz); noise_bw (MHz) | 5.090; 769 | 5.056; 698 | 5.293; 903 |
| one stage's output noise, 50 kHz to 5 GHz: model / transistors (mV rms) | 0.860 / 0.814 | 0.794 / 0.758 | 0.917 / 0.864 |
| the same, model less transistors | +5.7 % | +4.7 % | +6.1 % |
| A0 by the equations / slope of the sweep (dB) | 20.390 / 20.391 | 20.076 / 20.075 | 20.308 / 20.310 |
| gm_pair (mS) | 3.974 | 3.451 | 4.454 |
| gm_t (mS), T = gm_t/g2 | 3.496, 13.7 | 3.038, 14.3 | 4.003, 13.1 |
| Rf (kOhm), cf with Cgd (fF) | 3.519, 22.9 | 3.840, 25.7 | 3.205, 20.2 |
| c1, c2 (fF) | 407, 1552 | 361, 1552 | 412, 1557 |
| output CM (V) | 0.670 | 0.697 | 0.658 |
| the equations' -3 dB (MHz); their poles (a complex pair, MHz) | 228.5; 213.9 | 212.0; 198.7 | 247.0; 242.8 |
| comparator decision at 1 mV (ns) | 2.67 | 3.40 | 2.50 |
| comparator path with lp high: lp_tau_ns (its -3 dB, MHz) | 51.99 (3.06) | 62.19 (2.56) | 42.83 (3.72) |
| output at code 100000, model / op (mV) | 2.700 / 2.721 | 2.644 / 2.651 | 2.594 / 2.614 |

The model's bandwidth is 4.0 to 4.8 % above the transistors' at the three corners, inside the
row's +-10 %; the model's tone runs agree with its own equations' -3 dB within 0.2 %. Where
the 4 % comes from was not looked into (the pair's current is taken in phase, Re Y, and the
node capacitances at 10 MHz; either would do it). The noise check agrees within 6.1 %, on
the high side for the reason above. The last line checks the trim's sign and scale: the
model's output at the reset code from the DAC's current alone agrees with the stage's
operating point within 0.8 %. Against the run before cmp_lp (d6ea2a2) c2 is 25 fF larger (cmp_lp
on each output, lp low) and both bandwidths 1.1 to 1.4 % lower. lp_tau_ns spans 42.8 to
62.2 ns: the rppd and MIM corners (wcs at slow, bcs at fast) and the corners' temperatures.

### 12.1 Records on the model (make model-records)

Parameters of `make model-corners` at cf024e7, before cmp_lp (the three records below were not
rerun with section 12's table); mismatch sigmas in model/mismatch.txt (`make model-mismatch`
from CI's signoff run at c006017: raw offset 1.48 mV from the cal bench's ten seeds,
comparator 1.91 mV from twenty, bit-weight errors 5.1, 3.6, 2.3, 2.5, 0.8, 0.6 % from the dac
bench's ten).

- records/model_hd3.csv: HD3 at 20 MHz of one stage against output amplitude. At 0.4 Vpp the
  model gives -61.8 (tt), -57.2 (slow), -63.0 dBc (fast); the transistors (CI's hd3 row at the
  same corners' own temperatures) -55.5, -54.6, -55.9 dBc. The model is 2.6 to 7 dB low at
  20 MHz: its curve is the DC sweep's, so it holds the static compression and none of the
  distortion that grows with frequency (the output node's nonlinear junction and gate
  capacitance, whose current the loop suppresses less as T falls). A miss of the model,
  recorded; it reaches -45 dBc near 1.0 Vpp (tt), 0.8 Vpp (slow) and 1.1 Vpp (fast). The
  cause was checked once: the hd3 bench's deck at 2 MHz instead of 20 (5 us at 0.5 ns steps,
  tt 27 C, signoff sim in a scratch copy, extracted core) gave -61.4 dBc at 0.399 Vpp, within
  0.4 dB of the model's -61.8 dBc: the static curve is the transistors', and what the model
  lacks is the part that grows with frequency (-55.5 dBc at 20 MHz). Two looks at where it
  comes from, in scratch runs at tt 27 C (extracted core): (a) the two nonlinearities taken
  apart, the pair's current against vid (dp, dn held) and the TIA device's against v1 (outputs
  held), their slopes equal to the Y-parameters' gm_pair/2 and gm_t within 0.1 %, put into the
  node equations (a Python integration): -64.8 dBc at 2 MHz and -64.5 at 20 MHz, and 11 % too
  little compression at 0.88 V out: the output node's own nonlinearity is missing; (b) Y22 at
  20 MHz with the outputs held at vocm +- v2: each side's output capacitance moves from 1.47 to
  1.66 pF over v2 = -0.2 to +0.2 V and its conductance rises threefold by +0.4 V (the load's
  drain near triode). A model with each side's output current and capacitance as functions of
  its own voltage is the next step; not built, so the HD3 record above stands as the model's
  static part.
- records/model_spectra.csv: the three-stage chain (codes set by a search as the linear benches
  do), 0.4 Vpp out at 2 MHz, 18 us record, harmonics to 50 MHz: the largest is the second
  (4 MHz) at -58.9 (tt), -56.0 (slow), -61.2 dBc (fast). It comes from the chain's own trim
  residue: each later stage's input sits up to half an LSB times the gain (~2.6 mV) off zero,
  which turns the third-order curve into a second-order line. The IP itself has no line of its
  own in this record (the model has no clock after done, as the circuit has none, F6).
- records/model_cal.csv: the chain calibrated by its three SARs (rtl/sar_cal.sv, three
  instances, each done releasing the next stage's reset), 200 seeds (seed 20261225) at slow,
  reset released at a phase of the clock that moves with the seed. No seed failed (failures:
  a stage never done or over 1 us, a code at 0 or 63, or the chain's input-referred offset
  beyond 2 mV). Stage 1's input-referred offset: -3.64 to +4.26 mV before (sigma 1.37 mV),
  -0.93 to +0.34 mV after (sigma 0.25 mV); codes 23 to 39 (stage 1), 21 to 53 (stages 2 and 3,
  which trim the residue of the stages before them); the third done 800 to 840 ns after
  reset release.

### 12.2 The chain's calibration under noise (make model-cal-noise)

model/chain_cal_tb.sv with each stage's noise on during the searches (noise seed 20261227:
stage k of seed n seeded 20261227 + 3 n + k) and off once the third stage is done, so that the
outputs read 300 ns later are the offsets the searches left, not one noise sample; the
mismatch draws of 12.1 (seed 20261225, model/mismatch.txt); the slow corner's parameters
(`make model-corners`); the SAR of rtl/sar_cal.sv with its straps per stage (+avgK, +setK,
+lpK): N = 2**avg counted decisions a bit, the bit cleared when more than N/2 are positive,
after S = settle clocks whose decisions are not counted, done 1 + 6 (S + N) edges after
release; lp, the comparator behind the model's low pass (section 12). The figure is each
stage's offset left at its own input: its output after the last done over the stage's gain,
the residue of its own search as its own input sees it (stage k's SAR trims the residue of the
stages before it too). Failures: a stage never done, or later than 1 + 6 (S + N) edges and a
clock after the stage before, a code at 0 or 63, or a stage's offset beyond 2 mV.

Sizing (tools/model_records.py, size_straps; the three corners' parameters of `make
model-corners`). The noise at stage k's comparator, referred to its own input: each stage's
source (noise_vn, white at its pair's input) through the model's response G(f) = vod/vid and,
with lp, the low pass H_lp = 1/(1 + j 2 pi f tau):

    S_k(f) = vn^2 sum_{j=1..k} |G(f)|^(2j) |H_lp(f)|^2 / A0^2,   sigma_k^2 = integral of S_k to 20 GHz

The correlation of decisions l clocks apart, rho_l = R_k(40 l ns) / R_k(0), R_k the cosine
transform of S_k (FFT, 50 ps steps over 105 us). The vote of N sign decisions, referred to the
input: a count that moves by N sqrt(2/pi) x / sigma_k for an input x, with variance
N + 2 sum_{l=1..N-1} (N - l) (2/pi) asin(rho_l) at x = 0, so

    sigma_vote = sqrt(pi/2) sigma_k sqrt(N + 2 sum (N - l) (2/pi) asin(rho_l)) / N   (sigma_k at N = 1)

Settle: a bit's first counted decision is evaluated 40 S + 20 ns after its code change (the
comparator evaluates in clk's low half); S is the fewest clocks after which the search's
largest change, 16 LSB (the trim table through the model's DC response: 8.02 to 8.24 mV at a
stage's input), has decayed through the slowest corner's tau (62.19 ns, slow) to 0.1
sigma_vote. The previous stage's last change (one of its LSBs, some 5 mV at this stage's input)
is smaller and has a clock more. Budget at every corner: the search ends on the highest code
whose output is not positive, so the residue lies between -1 step and 0, and the mid-code step
reaches 0.987 mV with mismatch (dac bench, ten seeds at slow):

    0.987 mV + 3 sigma_cmp + 3 sigma_vote + 16 LSB e^-(40 S + 20)/tau <= 2 mV

with sigma_cmp the comparator's offset over the stage's gain (1.91 mV / A0: 0.182, 0.189,
0.184 mV at tt, slow, fast). Stage 1 keeps lp 0, settle 0, avg 0 (its time row); stages 2
and 3 take lp 1 and the smallest avg that meets the budget at all three corners.

| corner | gain | lp_tau_ns | one decision without lp, stages 1 / 2 / 3 (mV rms) | with lp (mV rms) | rho_1 with lp |
|---|---|---|---|---|---|
| tt 27 C | 10.459 | 51.99 | 0.081 / 0.759 / 7.561 | 0.011 / 0.117 / 1.221 | 0.467 |
| slow -20 C | 10.088 | 62.19 | 0.078 / 0.701 / 6.727 | 0.010 / 0.102 / 1.032 | 0.530 |
| fast 85 C | 10.361 | 42.83 | 0.088 / 0.796 / 7.744 | 0.013 / 0.132 / 1.370 | 0.399 |

| stage | lp, settle, avg (N) | vote sigma tt / slow / fast (mV) | budget, worst corner | time from its release (25 MHz) |
|---|---|---|---|---|
| 1 | 0, 0, 0 (1) | 0.081 / 0.078 / 0.088 | 1.802 mV (fast) | 7 edges, 240 to 280 ns |
| 2 | 1, 10, 0 (1) | 0.117 / 0.102 / 0.132 | 1.946 mV (fast) | 67 edges, 2.68 us |
| 3 | 1, 10, 8 (256) | 0.140 / 0.127 / 0.146 | 1.986 mV (fast) | 1597 edges, 63.88 us |

The chain calibrates in 66.84 us from reset release (stage 3 is 96 % of it). Why the low pass
does it: stage 3's comparator sees a white density of 517 nV/rtHz at slow (referred to its
input); without lp its 6.7 mV rms spread over some 200 MHz, and 40 ns-spaced samples are
independent, so a vote of N keeps only N samples of it. Through lp the band is 1/(4 tau) =
4.0 MHz, the spread 1.03 mV, and consecutive decisions are correlated 0.53: the vote of 256
(10.24 us) gives 0.127 mV, 1.11 times the integrator's bound en / sqrt(2 T) = 0.114 mV over
the same time (the mean of the same 256 samples, 0.116 mV; the sign of correlated samples
loses less than the pi/2 in variance of independent ones). Without lp the same budget would
take N = 64 at stage 2 (15.4 us) and more than 1024 at stage 3 (its vote at 1024 is 0.26 to
0.30 mV against the 0.149 to 0.155 mV the budget leaves). These are the straps a chain ties: lp 0 / 1 /
1, settle 0 / 10 / 10, avg 0 / 0 / 8.

Results (`make model-cal-noise` at b0a8854 with the parameters of `make model-corners` at
17058ce; 200 seeds at slow, the same draws and noise seeds in both runs;
records/model_cal_noise.csv, a row per run and seed; 11.1 minutes on two cores, 21
CPU-minutes):

| offset left at its own input (mV) | before: one decision a bit, no lp | after: lp 0 / 1 / 1, settle 0 / 10 / 10, avg 0 / 0 / 8 |
|---|---|---|
| stage 1 | -0.821 to +0.343 (sigma 0.250) | -0.821 to +0.343 (sigma 0.250) |
| stage 2 | -1.906 to +1.873 (sigma 0.597) | -0.850 to +0.459 (sigma 0.266) |
| stage 3 | -11.956 to +14.181 (sigma 4.447), 122 seeds beyond 2 mV | -1.094 to +0.441 (sigma 0.271) |
| seeds failed | 122 of 200 | 0 of 200 |
| each stage from its release to its done | 240 to 280 / 280 / 280 ns | 240 to 280 ns / 2.680 us / 63.880 us |
| third done after reset release | 800.1 to 839.8 ns | 66.800 to 66.840 us |

Before, stage 3 decides its lower bits on stage 2's output noise (6.7 mV rms at its input
against a 0.5 mV LSB) and lands anywhere within some +-3 sigma of it. After, every stage is
inside -1.10 to +0.46 mV; the worst, -1.094 mV (stage 3, seed 51), is the residue and the
comparator's offset with the vote's share. The make target prints offset_mv_worst = 1.0944 and
failures = 0, and fails when a stage's offset is beyond 2 mV in the second run.

The step, 0.25 ns. Stage 3's search is 63.9 us, some 256,000 steps a stage at 0.25 ns (about
6 s a seed in Icarus). It stays accurate because (a) the poles, a complex pair near 200 MHz at
slow, are 0.31 rad a step, where the trapezoidal rule's frequency warping is (w h)^2/12 =
0.8 %, against a settling that has 20 ns (a half clock) for about 1 ns of time constant; (b)
the noise source's band 1/(4 DT) = 1 GHz covers noise_bw (698 MHz at slow, 903 MHz at fast;
the model refuses a step that does not), and one stage's output noise at tt in scratch runs
before cmp_lp (40 us, seed 7) was 0.841 mV rms at 0.25 ns against 0.852 at 0.1 ns (-1.3 %);
(c) the low pass is integrated exactly at any step; (d) without noise and without lp the same
200 draws calibrated at 0.05 and at 0.25 ns (one decision a bit, a scratch run before cmp_lp)
gave the same three codes in all 200 seeds.

What the model leaves out (estimates, not run): flicker noise, which the source does not have.
From the transistors' output density at slow (the model bench's noise curve at 17058ce, less
its 10 MHz floor), the stage's own flicker over 16 to 94 kHz (above 1/63.9 us, which stage 3's
search trims as offset, and below 1/10.6 us, which one bit's 266 clocks cannot average) is
0.077 mV rms at stage 1's output, 0.78 mV rms at stage 3's input with stage 2's own (est.); the
low pass (2.6 MHz) does not touch it. Beside the vote's 0.13 mV it would widen stage 3's
residue: 3 sigma of the two is 2.4 mV (est.), against the 0.45 mV the budget leaves for the
vote and the lag at slow.
It drifts after the calibration too (1.5 mV rms at stage 3's input from 1 kHz to 1 MHz, est.),
so no start-up search holds stage 3's input inside +-2 mV at every instant; a flicker term in
the model (a few first-order processes a decade apart) is the next step. The comparator's own
noise is not modelled either (its input-referred noise, over the stage's gain, adds little
beside the stages' at stages 2 and 3; not run), nor the low pass's own (cmp_lp's rppd through
its 1 pF: kT/C, 0.09 mV rms differential at the comparator, 9 uV referred to the stage's
input, est.).

## 13. The logic: its bench, reset test and flow

- tb/sar_tb.sv (bench `sar_tb`, `make sar-tb`): rtl/sar_cal.sv calibrating one model stage
  (model/params_tt.txt, the model bench's tt parameters) with its inputs at common mode,
  87 cases in one run. At avg = 0 (one decision a bit, stage 1's straps), 75: raw offsets 0, +-1/2 and +-1 LSB,
  +-3.1 to +-15.9 mV, and beyond the trim range (+-20 to +-300 mV); comparator offsets to
  +-24 mV; bit-weight errors; nine release phases of the 25 MHz clock; 32 seeded draws (seeds
  20211 to 20214, named in the bench). Then 7 with counted decisions (section 13.1): avg 1
  and 4 on the model's comparator, avg 4 and 7 with (N - 1) / 2 of each bit's N decisions
  flipped in the bench's comparator path (seed 20215), so that each bit's majority is still the
  comparator's. Then 5 at the straps a chain prescribes for its stages 2 and 3 (section 13.4:
  the model's comparator on its low pass, settle 10, avg 0 and 8; stage 3's with flips). Each
  case is judged against a second model instance with the same mismatch,
  whose settled output at all 64 codes gives the code that the comparator's threshold calls
  for; done must come at rising edge 1 + 6 (S + N) after release, and after done cmp_clk must not
  move and the gated clock and its gate's enable fall once, then stay low. Beside them, 16
  forced cases on six more sar_cal instances (no model; seed 20216 plus the instance):
  exactly N/2 (a tie) or N/2 + 1 positive decisions at each bit, by a mask, at avg 0 to 11,
  13 and 15, so the code must end at the mask's complement and avg 11 to 15 at N = 1024;
  four of them with settle 1, 3, 8 and 15, whose settling decisions say the opposite of the
  bit's majority. cal_time_ns, the sar_time row's figure, is the longest time to done over
  every stage's prescribed straps. `make sar-tb` at a0a7ca4 (the settle strap, the model's
  low pass): failures = 0; cal_time_ns = 63860 (stage 3), cal_time_ns_stage1 = 280,
  cal_time_ns_stage2 = 2680, cal_time_ns_stage3 = 63860, cal_time_ns_chain = 66820 (each
  from its own release, less up to a period: 1 + 6 (S + N) edges); a minute. Before the settle
  strap (82 cases, at 2de852b): cal_time_ns = 280 over the avg 0 cases only. The planted
  fault comparator_sense, the same change applied to a copy (scratch run at 2de852b): failures
  = 199; a copy whose tie clears the bit (`>=` for `>`, scratch run): failures = 151, 15 of
  the 16 forced cases (the mask that clears every bit passes either way).
- tests/cases/sar_reset_tb.sv (bench `sar_reset`): the reset test in Icarus; any X or Z on an
  output after reset counts; unknown_outputs = 0, clock_pulses_after_done = 0 (signoff sim).
- flow/run.sh (bench `sar_flow`, `make flow`): the stock OpenROAD flow for ihp-sg13g2 with
  CORNERS = slow fast, a 5 % derate in the SDC, a 25 MHz clock, 140 x 140 um die; each corner
  timed alone afterwards in OpenSTA with its kit Liberty and the routed parasitics. Signoff sim
  (`make sar-gl`, which runs it, at 785aaef with the settle strap): 0 violations after
  detailed routing; setup slack 6.994 (slow) and 8.745 ns (fast), hold 0.329 and 0.122 ns; the
  clock gates' own checks (within those): u_clk_gate's enable setup 18.981 / 19.563 ns, hold
  0.895 / 0.379 ns, u_cmp_gate's (done) setup 19.256 / 19.685 ns, hold 0.503 / 0.212 ns (slow /
  fast). 413 cells (39 flops), 5465 um^2, 58 % of the core; two and a half minutes on two cores.
  CTS skips clk (one sink, u_clk_gate) and builds the gated clock's tree behind the gate.
  The routed netlist, build/flow/results/ihp-sg13g2/sar_cal/base/6_final.v, run through
  sar_tb and the reset test in Icarus with the kit's Verilog models (zero delay; scratch runs
  at 2de852b, before the settle strap, not rerun): failures = 0, unknown_outputs = 0,
  clock_pulses_after_done = 0.

### 13.1 Counted decisions and the clock stopped at its pin (design review R9, R12)

Counted decisions. In the DC-coupled chain the noise referred to each stage's input at its
comparator is about 0.08 / 0.77 / 7.7 mV rms for stages 1 / 2 / 3 against an LSB of 0.5 mV, so
stages 2 and 3 decide their bits on noise with one decision a bit (with the comparator path's
low pass, lp high, 0.01 / 0.12 / 1.2 mV; section 12.2). sar_cal's input avg[3:0], a
static strap tied by kit tie cells, sets N = 2^avg decisions a bit (avg 11 to 15 act as 10). While
a bit is on trial the code holds and the comparator decides once a clock; the flops count the
positive decisions, and after the N-th the bit is cleared when more than N/2 were positive (a
tie keeps it, as one non-positive decision does at N = 1). This is a sign test: with Gaussian
noise sigma at the comparator's input the range over which a bit is uncertain narrows to about
sigma sqrt(pi / (2 N)), while the threshold stays the comparator's (it does not remove the
comparator's offset, nor the search's lean of section 14). settle[3:0], a static strap too,
sets S clocks at the start of each bit whose decisions are not counted: the time the
band-limited path (lp high) takes to follow the code change, whose first counted decision is
evaluated 40 S + 20 ns after it. Done comes at rising edge 1 + 6 (S + N) after reset release:

| settle S | avg | N | done after release, 25 MHz |
|---|---|---|---|
| 0 | 0 | 1 | 240 to 280 ns (the sar_time row, judged at S = 0, avg = 0) |
| 0 | 10 (to 15) | 1024 | 245.76 to 245.80 us |
| 10 | 0 | 1 | 2.64 to 2.68 us (a chain's stage 2) |
| 10 | 8 | 256 | 63.84 to 63.88 us (a chain's stage 3) |

A three-stage chain straps lp / settle / avg to 0 / 0 / 0, 1 / 10 / 0 and 1 / 10 / 8, stage by
stage (sized on the model, section 12.2). The benches' values: stage_sar.inc ties settle = 0
and avg = 0 (one stage, the sar_time row); chain_cal.sp sets them by parameter (avg1..3,
set1..3, bench sources into the harness's kit input buffers) at avg 0 / 0 / 0 and settle
0 / 8 / 8, lp 0 / 1 / 1 on the stages, and sizes its windows from them (each search ends at
edge 1 + 6 (S + N) after its release): stage 3 at one decision a bit, because ngspice's devices
are silent in a transient, where one decision finds the code that 256 find. The noise that
needs the counts is shown on the model (section 12.2) and, for stage 2 fed through stage 1,
on transistors (section 13.2).

The clock stopped at its pin. Before, clk entered an inverter and two sg13g2_lgcp_1, whose
latches kept toggling after done at 25 MHz (lines at 25, 50, 75 MHz on the stage's supply,
R12). Now clk enters one kit cell, u_clk_gate (sg13g2_and2_1, clk on the B input): gclk = clk &
en, en = not stop, and stop takes done at each falling edge of gclk. en changes only one
clock-to-output after a falling edge of the gate's own output, so while clk is low, where the
gate's output is low whatever en does: no runt, no shortened pulse. At the falling edge after
the rising edge that set done, en falls and gclk stays low; stop's clock stops with it. The
comparator's clock is cmp_clk = nor(gclk, done) (u_cmp_gate): done rises just after gclk rises,
while cmp_clk is already low, so the low half after done has no evaluation and cmp_clk stays
parked low (precharge). After done no node of the logic toggles but u_clk_gate's B input.
rst_n low clears stop and done asynchronously and re-arms the clock (every sar_tb case starts
from a reset after the previous case's done). The SDC declares the two gates' setup and hold
checks (OpenSTA infers none here: notes/failures.md), and flow/figures.py fails unless the
routed netlist keeps clk on u_clk_gate's B alone. In the d_cosim benches the harness's kit
input buffer on clk (benches/sar_harness.inc) stands for the pin's load and still toggles after
done; the gate-level netlist has no such buffer.

### 13.2 Counted decisions on transistors, with noise put in (make noise-cal)

benches/noise_cal.sp: stage 2 fed through stage 1, both calibrated in sequence by their SARs
(rtl/sar_chain.sv behind d_cosim, stage 3's SAR held in reset, stage 3 the load at its reset
code), at slow -20 C, 1.08 V, nominal devices, the drawn core's extraction. ngspice's devices
are silent in a transient, so stage 1's input-referred noise goes in at the chain's input: two
independent seeded Gaussian sources in series with the 50 Ohm source (trrandom, one a side, a
new value every 0.2 ns, sigma 178.8 uV a side, so that their difference has the noise bench's
5.056 nV/rtHz at slow -20 C, flat within 0.3 % to the stage's bandwidth; ngspice's generator
seeded by signoff's .option seed, 1 for nominal devices). Referred to stage 2's input this is
about 0.8 mV rms (stage 1's 0.08 mV at its own comparator). `make noise-cal` (the
records/noise_cal.toml configuration) runs stage 2 at the chain's straps (lp 1, settle 10,
avg 0) with the noise off and on, then one decision a bit without the low pass (lp 0, settle
0, avg 0) with the noise on. The first two at d8501fc (some 60 minutes each, two at a time
beside other runs); the third, and the counted runs on the unfiltered path, at 2de852b (25
minutes each):

| run | stage 1: code, offset | stage 2: code | stage 2's counted decisions a bit (positive of N, MSB first) | stage 2's offset at its input |
|---|---|---|---|---|
| lp 1, settle 10, avg 0, noise off (d8501fc) | 31, -0.262 mV | 36 | 0 1 1 0 1 1 | -0.338 mV |
| lp 1, settle 10, avg 0, noise on (d8501fc) | 31, -0.264 mV | 36 | 0 1 1 0 1 1 | -0.352 mV |
| lp 0, avg 3, noise off (2de852b) | 31, -0.262 mV | 36 | 0 8 8 0 8 8 | -0.335 mV |
| lp 0, avg 3, noise on (2de852b) | 31, -0.265 mV | 36 | 0 8 8 2 7 5 (three bits split) | -0.365 mV |
| lp 0, avg 0, noise on (2de852b) | 31, -0.260 mV | 39 | 0 1 1 0 0 0 | +1.208 mV |

Behind the low pass one decision a bit, after ten settling clocks, ends on the noise-free
run's code, 36, with the noise on; stage 2 is done 2.68 us after stage 1's done (edge 67). On
the unfiltered path one decision a bit with the same noise ends three codes (1.5 mV) away,
on 39, and eight (avg 3) were needed. A run with settle 8 (scratch, the same noise, at
c410e8b) also ended on 36 (-0.371 mV). The StrongARM's kickback onto the low pass's 1 pF did
not move the code.

The chain itself (benches/chain_cal.sp, each stage's vref on the next stage's vcm, lp 0 / 1 /
1, settle 0 / 10 / 10, avg 0 / 0 / 0: stage 3 at one decision a bit, section 13.4) ran once,
nominal devices at slow (`signoff sim records/chain_cal.toml chain_cal --corner slow --samples
0` at d8501fc): codes 31 / 36 / 38, offsets -0.262 / -0.337 / -0.047 mV at each stage's input,
the third done 5.60 us after stage 1's release, chain gain 60.03 dB (at 2de852b, straps 0 / 3 /
0 without the low pass: the same codes, -0.262 / -0.334 / -0.046 mV, 2.48 us, 60.18 dB). `make chain-cal` (ten seeds) was not rerun with the new straps
and wiring; its figures in section 14 are of the earlier SAR and wiring.

### 13.3 The clock after done with the logic at transistor level (make spur)

In the d_cosim benches the logic draws no supply current, so func's spur figure sees only the
harness's input buffer. benches/spur.sp and spur_stopped.sp (one netlist, benches/spur.inc):
three stages cascaded as the chain_cal bench has them (each vref on the next vcm, a fourth
stage as the load, 1 pF on every output), each stage's SAR the flow's routed netlist as kit
standard cells at transistor level (cells/sar_cal_gl.spice, 348 cells, by tools/gl2spice.py
from the flow's 6_final.v: `make sar-gl`), on the IP's supply through 1 ohm; stage k's done is
stage k+1's rst_n; avg tied 0 on all three (one decision a bit: the transient is noiseless, and
after done the logic is static whatever avg is). The supply starts at DC from the operating
point, stage 1's rst_n rises 0.2 us in. After the last done: 0.2 us, then the two-microsecond
quiet window (0.5 MHz bins), the largest line from 1 to 100 MHz at stage 1's output over stage
1's gain and at the third output over the chain's gain, then a 10 MHz tone for the gains.
`make spur` at tt (the drawn core's extraction; 80 and 87 minutes on one core each):

| host's 25 MHz after done | codes (stages 1 / 2 / 3) | chain done after release | largest line, stage 1, input-referred | largest line, chain, input-referred |
|---|---|---|---|---|
| running (spur) | 31 / 36 / 39 | 810.7 ns | 0.000121 uV at 75 MHz | 0.000241 uV at 75 MHz |
| held low from 1 us after release (spur_stopped) | 31 / 36 / 39 | 810.7 ns | 0.0000033 uV at 1 MHz | 0.0000031 uV at 1 MHz |

Gains 20.39 dB (stage 1) and 61.14 dB (chain) at 10 MHz; no metastable decision. With the
clock running, the line is the clock's third harmonic: the only node of the logic that still
toggles is u_clk_gate's B input (the run does not separate the paths by which its edges reach
the outputs: the gate's supply current through the shared 1 ohm, the ground); 0.12 nV input-referred, against some 3.5 uV of the
stage's own noise in one 0.5 MHz bin (5 nV/rtHz). With the clock held low the largest line
sits at the band's lower edge, the settling that is left in the window, not a clock line.
Either way the datasheet allows the host to leave the clock running. Not run: other corners
(a run is some 1.5 hours a case), and the supply's own impedance beyond the 1 ohm (a shared
on-chip supply with bond wires would carry the same current spikes to other blocks).

### 13.4 The band-limited comparator path (design review R14)

The bound. Deciding a bit to a sigma s on white noise of density en at the comparator's
input takes en^2 / (2 s^2) of integration. Stage 3's comparator sees some 517 nV/rtHz
referred to its own input (the stages before it), so at the 0.39 mV of the earlier sizing a bit
takes 0.88 us and no six-bit search at stage 3 that holds +-2 mV ends within 1 us: the
sar_time row (1 us), judged over every strap a chain prescribes, misses. With decisions
40 ns apart on the unfiltered path (some 700 MHz of noise band) each decision sees the whole
6.7 mV rms and uses a small part of the noise's information: N = 1024 a bit, 245.8 us.

cells/cmp_lp.spice puts a first-order low pass between the stage's outputs and its StrongARM:
rppd 0.5u x 96u (some 50 kOhm) in series and a 1 pF MIM to vss on each side, tau 52 / 62 / 43 ns
at tt 27 C / slow -20 C / fast 85 C (the model bench's block run, lp_tau_ns). Decisions 40 ns
apart then carry nearly all of the band's information (correlation 0.40 to 0.53 from one to the
next), so N of them vote like an integrator of N x 40 ns, less the sign's pi/2. The strap lp
(a pin of amp) switches it: lp low bypasses the resistors by transmission gates and floats the
capacitors' bottom plates, so stage 1 keeps its half-period settling and its one-decision
search. The resistors' noise (29 nV/rtHz a side) is under a tenth of the ~0.5 uV/rtHz at stage
2's output (stage 1's noise, amplified), and the MIMs' kT/C (64 uV) a tenth of stage 2's
output noise in the path's band (estimates, not run). The StrongARM's kickback lands on 1 pF.

sar_cal's settle[3:0] (S) adds S clocks at the start of each bit whose decisions are not
counted, while the path follows the code change: done at rising edge 1 + 6 (S + N).

The straps (the model's sizing, section 12.2: the residue the search really leaves, between -1
step and 0 with the mid-code step at 0.987 mV, plus 3 sigma of the comparator's offset and 3
sigma of the vote within 2 mV at every corner; S from the slowest tau, 62 ns, so that a 16 LSB
code change settles to a tenth of the vote's sigma):

| stage | lp | settle | avg (N) | from its release to done, 25 MHz |
|---|---|---|---|---|
| 1 (and a single stage) | 0 | 0 | 0 (1) | 240 to 280 ns |
| 2 | 1 | 10 | 0 (1) | 2.68 us |
| 3 | 1 | 10 | 8 (256) | 63.88 us |

The chain is done 66.84 us after stage 1's release, against 248.0 us with counted decisions on
the unfiltered path (attempt 1 of the sar_time row). At this budget the vote's sigma at stage 3
is 0.127 to 0.146 mV; an integrator reaches 0.127 mV at slow in en^2 / (2 s^2) = 8.3 us a
bit, some 50 us for six bits, and the vote of 256 comes within 1.11 of the integrator's sigma
over its 10.24 us (section 12.2): the path is close to what the noise allows at this budget.
The lever left is the budget: a centred residue (half an LSB instead of a step) would make
stage 3 about four times shorter.

Figures: sar_tb at a0a7ca4 (section 13, the model at tt): failures 0, cal_time_ns 280 / 2680 /
63860 ns for stages 1 / 2 / 3. The model's chain with each stage's noise (`make
model-cal-noise`, 200 seeds at slow, section 12.2): 0 of 200 seeds beyond 2 mV, stage 3's
offset at its own input -1.094 to +0.441 mV, the chain done 66.80 to 66.84 us after release;
the same seeds with one decision a bit and no low pass: 122 of 200 beyond. The transistor run
with noise put in is section 13.2.

The signal path keeps the new cell on its outputs: with lp low (the heavier load: the
transmission gates' junctions and the StrongARM's gates) the bw bench gives 217.4 / 217.7 /
213.9 MHz at tt -20 / 27 / 85 C and the loop bench PM 75.3 to 82.3 deg, peaking at most 0.217 dB
(`signoff sim signoff/amp.toml bw loop --corner tt` at c410e8b, extracted core; 220.5 MHz at tt
27 C before, CI's signoff run at 5b5c3ca). With lp high each output sees 50 kOhm to the
capacitor, a conductance of 0.02 mS beside the 1 pF's 1.3 mS at 200 MHz.

## 14. The chain calibrated by its own SARs (design review R6)

rtl/sar_chain.sv holds three sar_cal behind one d_cosim instance (benches/sar_chain_harness.inc;
two instances in one ngspice run crash it); each stage's done leaves through a bridge and a kit
buffer and comes back as the next stage's rst_n, so the hand-over passes through transistor
cells. benches/chain_cal.sp: three `amp` stages and a fourth as load, 1 pF on every output,
the first stage's inputs at its vcm through 50 ohm, the 10 ns supply ramp, stage 1's reset 1 us
after 90 % of the supply, then 2.2 us of quiet and a 0.2 mV tone at 10 MHz. tools/chain_cal.py
refers each stage's offset to its own input (its output over its gain from the tone): before
(at the reset code, what its SAR sees: its own offset plus the stage before it), its own part,
and after (the quiet window). `make chain-cal`, ten seeds at slow (ss, 1.08 V, -20 C), extracted
core, run here with three seeds at a time (48 minutes, 11 to 14 minutes a seed):

| seed | codes 1 / 2 / 3 | before 1 / 2 / 3 (mV) | after 1 / 2 / 3 (mV) | stage gains (dB) | chain (dB) |
|---|---|---|---|---|---|
| 1 | 30 / 34 / 38 | 0.756 / -1.270 / -3.058 | -0.079 / -0.308 / -0.154 | 20.63 / 20.41 / 20.30 | 61.34 |
| 2 | 32 / 41 / 32 | -0.322 / -4.692 / -0.203 | -0.322 / 0.049 / -0.203 | 20.41 / 19.75 / 19.70 | 59.87 |
| 3 | 34 / 34 / 37 | -1.417 / -1.195 / -3.163 | -0.338 / -0.160 / -0.406 | 19.67 / 19.87 / 20.07 | 59.61 |
| 4 | 33 / 31 / 31 | -0.703 / -0.027 / 0.111 | -0.200 / -0.423 / -0.469 | 19.85 / 19.32 / 20.03 | 59.20 |
| 5 | 28 / 23 / 44 | 2.022 / 4.121 / -6.258 | -0.006 / -0.470 / -0.259 | 20.49 / 20.38 / 20.49 | 61.35 |
| 6 | 26 / 41 / 30 | 3.021 / -4.523 / 0.848 | -0.433 / -0.003 / -0.308 | 19.00 / 19.97 / 19.96 | 58.93 |
| 7 | 30 / 39 / 32 | 0.772 / -3.409 / -0.214 | -0.281 / -0.023 / -0.214 | 19.84 / 20.00 / 19.77 | 59.61 |
| 8 | 33 / 41 / 40 | -0.995 / -5.529 / -4.775 | -0.444 / -0.802 / -0.536 | 20.63 / 19.30 / 20.01 | 59.93 |
| 9 | 29 / 33 / 31 | 1.251 / -0.481 / 0.385 | -0.336 / 0.030 / -0.041 | 20.04 / 20.18 / 19.65 | 59.87 |
| 10 | 29 / 19 / 42 | 2.094 / 6.045 / -5.612 | 0.062 / -0.399 / -0.617 | 20.26 / 20.70 / 20.03 | 60.99 |

Every stage of every seed calibrated: done 241.4 ns (stage 1) and 280.0 ns (stages 2 and 3)
after its own release, the whole chain 801.4 ns after stage 1's; no undecided comparator
decision; offsets after -0.80 to +0.06 mV (limit +-2 mV); stage gains 19.00 to 20.70 dB. Before
calibration the third stage's output sat at 0.63 V differential in seed 1 (saturated, the case
of F5), which the sequence clears. Stage 1's codes and offsets equal the cal bench's for the
same seeds (seed 1: code 30, 0.757 mV before, -0.08 mV after).

A lean of the search, found here: 27 of the 30 offsets after are negative (mean -0.27 mV,
sigma 0.21 mV). The SAR keeps a bit only where the output is not positive, so it ends on the
highest code whose output is at or below zero: the residue lies between -1 LSB and 0, not
within +-1/2 LSB. It costs 0.25 mV of the 2 mV budget; a half-LSB offset of the DAC's zero or one
more comparison would centre it. Not changed here (the model's 200 seeds, section 12.1, show
the same lean, widened by the comparator's offset).

## 15. Offset drift after calibration (design review R11, R16)

benches/chain_drift.sp: the chain as the chain bench builds it (three coded stages and a fourth
as the load, each vref on the next stage's vcm, 1 pF and 6 fF on every output, stage 1's inputs
at its vcm through 50 ohm a side), with a differential source in series with stage 3's inputs,
0 V except while its null is searched. The trim search (benches/trim_search.inc, stage by stage)
runs at 27 C; the codes are then held, and at 27, -20 and 85 C the bench takes an operating
point and a 1 Hz ac (each stage's DC gain). The temperature is set by `option temp=T` in the
control section; the corner's own temperature only starts the run. The models follow it: the
bench at tt with nominal devices started at -20, 27 and 85 C (`signoff sim
records/chain_drift.toml chain_drift --corner tt --samples 0 --at temp=-20,27,85`) printed the
same figures to every digit, and a scratch deck (one nMOS, one pMOS, one rppd, mismatch
libraries) gave each device the same current whether the temperature came from `.temp` or from
`option temp` (PSP and r3_cmc through OSDI), and the same draws after each change.

| figure | at each temperature |
|---|---|
| code | each stage's trim code from the search at 27 C (printed once) |
| offset1_mv .. offset3_mv | stage k's own input-referred offset, vo_k / G_k - vo_k-1 (vo_0 the chain's input, G_k its DC gain there); at 27 C stages 2 and 3 carry the trim that cancels what the stage before hands them |
| drift1_mv .. drift3_mv | the same less its 27 C value (at -20 and 85 C) |
| in3_mv | the offset at stage 3's input, vo_2 plus its own: minus the series source that zeroes stage 3's output (steps at a slope of 10 to 0.1 mV at the output, null_steps), so that it holds where stage 3 is driven beyond its linear range |
| out_mv | the chain output's differential DC, series source at 0 V (the chain as built) |
| out_lin_mv | in3_mv times G_3: what a linear stage 3 would give; the rule below uses it |
| dc_gain | G_k, once a stage |

The bench as `make chain-drift` runs it, at 7ef7c20 (the replica's new sizes, section 5.2, and
the operating points of the temperature steps at the trim search's aid, rshunt 1 GOhm: without
it slow seed 9's operating point at -20 C failed; failures): ten mismatch seeds (1 to 10) at
tt (1.2 V) and at slow (ss, 1.08 V, wcs passives), extracted core, other blocks schematic;
five and a half minutes a corner on eight cores. Ranges over the ten seeds (seeds at the two
ends):

tt

| T (C) | stage 1 (mV) | stage 2 (mV) | stage 3 (mV) | drift 1 / 2 / 3 from 27 C (mV) | stage 3's input (mV) | output DC (mV) |
|---|---|---|---|---|---|---|
| 27 | -0.51 to -0.06 | +0.41 to +4.95 | +1.85 to +4.97 | 0 | -0.7 to -0.1 | -7 to -1 |
| -20 | -0.56 to +0.19 | +0.54 to +5.01 | +1.83 to +5.06 | -0.30 to +0.42 / -0.09 to +0.26 / -0.17 to +0.34 | -33.2 (8) to +46.9 (10) | -337 to +491 |
| 85 | -0.84 to +0.14 | +0.22 to +4.98 | +1.70 to +4.96 | -0.60 to +0.40 / -0.38 to +0.21 / -0.27 to +0.35 | -63.5 (10) to +45.6 (8) | -633 to +459 |

slow

| T (C) | stage 1 (mV) | stage 2 (mV) | stage 3 (mV) | drift 1 / 2 / 3 from 27 C (mV) | stage 3's input (mV) | output DC (mV) |
|---|---|---|---|---|---|---|
| 27 | -0.62 to -0.05 | +0.21 to +6.42 | +0.35 to +4.39 | 0 | -0.4 to -0.0 | -4 to -0 |
| -20 | -0.57 to +0.33 | +0.11 to +6.49 | +0.23 to +4.17 | -0.23 to +0.39 / -0.10 to +0.21 / -0.22 to +0.15 | -24.5 (8) to +39.8 (10) | -244 to +405 |
| 85 | -0.79 to +0.00 | +0.32 to +6.39 | +0.34 to +4.80 | -0.56 to +0.34 / -0.34 to +0.25 / -0.18 to +0.41 | -57.4 (10) to +37.6 (8) | -511 to +370 |

Codes 23 to 37 (stage 1), 32 to 48, 28 to 45; DC gains 9.17 to 11.29. Stage 1 stays within
-0.84 to +0.33 mV at every temperature (row drift_offset1 of records/chain_drift.toml, +-2 mV,
met at both corners). Its drift, -0.60 to +0.42 mV, reaches stage 3's input some hundred times:
at 85 C seven seeds of ten at each corner put the output beyond the budget below, and tt seed
10 puts -63.5 mV at stage 3's input (-633 mV out, stage 3 compressed; -665 mV linear). The drift
does not follow the code: tt seed 10 holds stage 1 at code 32, the trim near its zero, and
drifts most; it is the raw offset's own temperature coefficient, which a trim current that
follows gm_pair (section 6.1) would not remove.

Budget: the chain output's DC within +-125 mV. The 0.4 Vpp differential output (0.2 V peak) must
stay where stage 3 is linear. The transistors' HD3 at 20 MHz and 0.4 Vpp is at worst -54.1 dBc
(CI's signoff run at 5b5c3ca, tt -20 C, extracted core); grown along the model's static curve at
slow (records/model_hd3.csv, the steepest of the three: -57.2 dBc at 0.40 Vpp, -44.5 at 0.79)
it reaches the -45 dBc limit near 0.65 Vpp, 0.327 V peak (the tt curve: 0.333 V). DC plus the
0.2 V peak inside it leaves +-127 mV, taken as +-125 mV: +-12 mV at stage 3's input. Estimates,
not run: the offset taken as part of the peak (no HD3 run with an offset in place); the HD2 that
the offset makes, 6 D / a times HD3 on a cubic curve, 11.5 dB above HD3 at the budget (-45.7 dBc
on the static curve at slow, -42.6 dBc if the 20 MHz part scales alike; no row of the
specification); and each output side moved by D / 2, which the headroom rows' peak swing does
not include.

Rule: recalibrate when the die temperature has moved 10 C from that of the last calibration.
Each seed's out_lin_mv taken linear in temperature from 27 C to each end (tools/chain_drift.py,
which `make chain-drift` runs on each corner), the largest step that keeps every seed inside
+-125 mV is 11.8 C colder and 10.8 C hotter at tt, 14.5 and 11.9 C at slow, every one set by
seed 10 (at dda1c6b, before the replica's new sizes: 12.1 / 10.5 and 14.4 / 12.0 C). A copy of
the deck at 27, 17 and 37 C (scratch, tt, the same ten seeds, at dda1c6b) checked the
line: every seed's output within 10 mV of it, seed 10 at -118.5 mV (37 C) and +107.1 mV (17 C),
inside the budget. Sensitivity: +-90 mV (the HD2 estimate at -45 dBc) gives 7.4 C, +-200 mV
(+-20 mV at stage 3's input) 17.0 C (tt, hot). Ten seeds set the rule; 3 sigma of their slopes
(5.4 mV/C toward 85 C at tt) would ask for 7.7 C (estimate).

The host's recalibration: sensor drive off (inputs at common mode); clk running at 25 MHz;
rst_n of stage 1 low for at least one clock period (stages 2 and 3 follow through the cascade of
done), then high; wait 66.84 us at 25 MHz, the chain's
calibration time with its straps (section 13.4), or for the last stage's done; drive on. The outputs are not valid in between (the codes restart at
mid-scale).

Not run: the fast corner; calibration at temperatures other than 27 C (the step is taken to hold
around any calibration temperature, the drift being linear); the SAR and its counted decisions
(the search is the linear benches' rule on operating points, noise-free); supply steps; flicker
(section 12.2); the re-arm on transistors (sar_tb and the reset test cover the logic).
