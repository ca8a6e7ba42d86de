# Design failures

## sar_cal: d_cosim loaded nothing under plain ngspice
Symptom: the smoke run printed `$root/build/sar/sar_cal.vvp: Unable to open input file` and
"mismatched XSPICE/co-simulator input counts: 3/0", then ran on with every SAR output at 0 V.
Cause: ngspice expands environment variables in `.include` paths but not inside d_cosim's
strings, and lowers their case. signoff writes the project's root for `$ROOT` into the deck and
its includes, and links the named file into the run folder; plain ngspice does neither.
Fix: `make sar-smoke` writes the root into a copy of the harness under build/sar-smoke, which the
smoke deck includes through `$ROOT` (expanded from the environment in the `.include`).

## sar_cal: the smoke deck passed while the search had not run
Symptom: with the failure above, the smoke deck printed fails = 0 and result = 1, codes 0 0 0.
Cause: in ngspice's control language `>` inside `let` is an output redirection (it wrote a file
named `0.5)`), so no comparison was counted; and a failed `meas` leaves its name unset or old.
Fix: compare with `gt`; every measured name starts at a failing value before its `meas`. A copy
of the deck that expects 36 for N = 37 was run and printed result = 0.

## sar_cal: reset test counted defined outputs as unknown
Symptom: sar_reset_tb counted 194 unknown samples while code, done and cmp_clk printed 100000 0 1.
Cause: Icarus 13's `$isunknown` on a concatenation of these nets returns 1; on each net alone it
is right.
Fix: the test uses `(^{code, done, cmp_clk}) === 1'bx`. A copy of the RTL without clock gating
was run through the same test and counted 31 pulses after done.

## sar_cal: reset test held rst_n low without a reset edge
Symptom: code and done stayed X for the first half period of the reset test.
Cause: the test declared `rst_n = 1'b0` with an initialiser, so the asynchronous reset saw no
negedge; the flops took their reset only at the first edge of their clock.
Fix: rst_n starts unknown and falls at 1 ns, as a bridge output does in ngspice (x to 0).

## sar_cal: two d_cosim (Icarus) instances in one deck crash ngspice
Symptom: a deck with two sar_harness instances printed "This VVP simulation has already run and
can not be reused" and ngspice ended with a segmentation fault (also with a second copy of the
vvp file under another name).
Cause: libvvp holds one simulation a process; ivlng loads it once.
Fix: one sar_harness per deck; the chain's three SARs are one compiled module,
rtl/sar_chain.sv (three sar_cal), behind one d_cosim instance (benches/sar_chain_harness.inc,
the chain_cal bench), each done leaving through a kit buffer and coming back as the next
stage's rst_n.
Each entry: what was seen, why, and what changed. Figures are from ngspice runs of the schematic
(scratch operating-point runs with the kit's tt/ss/ff libraries, or `signoff sim ... startup`).

## cgm_bias: first nref generator was not flat over temperature
- Symptom: first attempt (MNA 2u/1u, I_D = Iref/8, I_P = Iref/16, R0 = 30 rppd units of 9 um):
  at tt, 1.2 V, I0 = 9.62 / 10.08 / 10.79 uA and V0 = I0 R0 = 0.683 / 0.721 / 0.779 V at
  -20 / 27 / 85 C (-5.2 % / +8.0 % against 27 C).
- Cause: MNA sat near its zero-temperature-coefficient point; fed by the PTAT-like I_D its Vgs was
  flat (0.410 / 0.408 / 0.411 V), so the PTAT-like part I_P R0 had nothing to cancel.
- Fix: MNA 24u/1u (weak inversion, Vgs falls ~0.5 mV/K) and R0 = 16 units of 10 um: V0 = 0.4374 /
  0.4354 / 0.4375 V (within +0.5 %), I0 = 10.4 / 10.3 / 10.3 uA.

## cgm_bias: pbias branch fed by a plain nbias copy carried 25 % too much
- Symptom: the pbias diode carried 87.3 uA for Iref = 69.8 uA (tt, 27 C).
- Cause: its nMOS feeder sat at Vds = pbias (~0.67 V) against the nbias diode's 0.34 V; the lv
  nMOS in weak inversion has strong drain-induced barrier lowering (a 96u/2u copy still reads
  82 uA at 0.67 V for 70 uA in the diode).
- Fix: the pbias diode (a twin of the core's M3) is fed by a replica of the M2 branch (four
  units with their own Rb), whose drain sits where M2's does: 68.5 uA for 69.8 uA.

## startup bench: "ambiguous output redirect"
- Symptom: ngspice stopped in the control block; no figure.
- Cause: `>` and `<` in a control-block expression are read as output redirection.
- Fix: `gt` and `lt` in every control-block comparison.

## startup bench: the on-state .op found a 0 V supply
- Symptom: every current of the on-state .op was ~0 and the range check failed.
- Cause: the supply source was a PWL whose value at t = 0 is 0 V, and .op takes that value.
- Fix: `DC {vdd}` on the supply source beside its PWL.

## cgm_bias: the core started with its start-up injector open
- Symptom: with MSI's drain cut, the startup row still passed at tt, slow and fast.
- Cause: vpc's capacitance was mostly to vss, so a ramping supply drove current through the M3
  diode and seeded the core; in the first bench, uic with a vdd-referenced load source also
  kicked vpc 0.48 V above vdd at t = 0.
- Fix: CP (2 pF MIM) from vdd to vpc, so vpc follows vdd and the ramp seeds nothing; the
  transient starts from the consistent 0 V-supply point (no uic) and checks that both currents
  are below 1 % there. With MSI cut: tt 10 ns ramp 1697 ns (fails), slow: no figure at either
  ramp; fast and tt 10 us still start from leakage and the ramp.

## cgm_bias: Iref and k follow the supply
- Symptom: at tt, 27 C, Iref = 64.2 / 69.8 / 74.8 uA and k = 1.035 / 1.085 / 1.129 at 1.08 /
  1.2 / 1.32 V; Iref = 45.1 uA at slow (ss, 1.08 V, -20 C) and 104.5 uA at fast (ff, 1.32 V,
  85 C). On the 10 us ramp the settle time is set by the supply's last 10 % (730 to 800 ns).
- Cause: M2's drain sits at vdd - Vsg(M3), so its Vds follows the supply while M1's (a diode)
  does not; the 0.3 um unit's barrier lowering moves Vgs2 and so Iref Rb. M4's channel-length
  modulation adds about a fifth of it (Vsd4 = vdd - vn against M3's Vsg).
- Fix: M1 and M2 cascoded at fixed levels (d1 ~0.20 V, d2 ~0.43 V, each an rppd string fed by a
  copy of the core current), M4 and every pMOS copy cascoded at Vsd = Vsg3 - ~0.1 V, pbias fed by
  a cascoded copy of the nbias unit. Iref 69.7 / 70.3 / 70.8 uA, k 1.082 / 1.089 / 1.095 at 1.08 /
  1.2 / 1.32 V (tt, 27 C, scratch); Iref 52.5 uA at slow, 96.2 uA at fast (scratch, cell alone).
  k here is gm1 Rb with Rb = v(sb) / (M2's current); the figures above the fix took M1's current,
  which gives 1.085 where this definition gives 1.105.

## strongarm: 16 mV of hysteresis from the SR latch's state-dependent load
Symptom: comp bench at tt without mismatch: up-ramp threshold +8.1 mV, down-ramp threshold
-7.5 mV (hyst_mv = 15.6); the decision followed the held state.
Cause: in each NAND of the SR latch the nMOS gated by the StrongARM node (a or b) sat at the top
of the stack. With the latch output high its source floated up to about vdd - Vth and its channel
was off, so that node saw about 2 fF less than the other one: the held state unbalanced a and b.
Fix: the nMOS gated by a (b) moved to the bottom of the stack, source on vss; its gate capacitance
no longer depends on the held state. hyst_mv fell to within one ramp step (-0.8 mV at a 0.8 mV
step, scratch run at tt).

## strongarm: 1 mV of negative hysteresis from the NAND latch's pMOS
Symptom: after the fix above, at ss, 1.08 V, -20 C with mismatch, every sample showed the
up-ramp threshold 1.0 to 1.2 mV below the down-ramp one.
Cause: the NAND's pMOS gated by a (b) has its drain on the held output: with that output high
its channel forms at full gate capacitance as a falls, with it low only in saturation; the
node on the side that holds high was heavier.
Fix: an inverter on each of a and b, then a NOR SR latch; a and b now see inverter inputs
alone. hyst_mv = -0.002 at a 0.2 mV step (scratch run, ss, -20 C).

## strongarm: latch powered up in the wrong state on a slow supply ramp
Symptom: scratch power-up runs (cell alone, clk held low, ten seeds at five corner and
temperature points, 10 ns and 10 us ramps): outp high in 4 of 100, all on the 10 us ramp at
ff, 1.32 V, 85 C and ss, 1.08 V, 85 C.
Cause: on a slow ramp the latch resolves near vdd = 0.15 V, in weak inversion, before the
inverters on a and b reach their rails; their mismatch (1u/0.13u devices) outweighed a 2:1
skew of the feedback devices made with L = 0.39u, and the start-up capacitors carry almost no
current on a 10 us ramp.
Fix: skew of 30:1 in W/L (4u/0.13u strong, 1u/1u weak) on the devices gated by the latch's
outputs; none wrong in 160 power-ups (100 as above, 60 more seeds at the two hot points).

## vcm_replica: a second, dead operating point
Symptom: the chain bench's first stage sat with its inputs at 0.04 V and every output near
ground; the first-cut replica's vcm was 0.04 V.
Cause: the replica's pair device took its gate from vcm itself. With vcm low the device is off,
its sink takes nothing, the bleed pulls the replica's TIA input high and holds vcm low: a
second stable state of the replica's own loop.
Fix: the replica copies the pair half's drain current with a plain sink from nbias (no pair
device); the sink's higher Vds is a small systematic error, taken out by its set sink's size.

## chain: the third stage saturated with every trim at mid code
Symptom: at tt with no mismatch, the fourth stage's window margin was -280 mV and the third
stage's gain was off.
Cause: 63 units steered by code 32 leave one unit's imbalance, 0.24 mV input-referred; three
stages of 10 V/V make that 240 mV at the third output.
Fix: the linear benches set each stage's trim code by a binary search on operating points,
stage after stage, as the stages' own searches do in sequence (benches/trim_search.inc). The
noise bench keeps the mid code, as the architecture asks, on one stage only.

## tia: the output common mode fell to 0.60 V
Symptom: the first operating point put the outputs at 0.60 V, below the next pair's window.
Cause: the tail (10 units at Vds 0.22 V) was at the edge of triode and carried 633 uA instead
of 700 uA, while the bleed, at |Vds| 0.75 V, carried more than its diode: the difference, not
the set current, flowed in Rf.
Fix: the tail is 10 of the reference's own nbias units (64u/1u, Vdsat 0.13 V), the bleed 5 of
its pbias units, and the set sink was sized on the whole chain at tt (output CM 0.72 V).

## core: sizes taken from a stand-in bias did not hold on the real reference
Symptom: with the constant-gm reference in place, the output CM rose to 0.89 V and the trim
step to 0.70 mV.
Cause: the stand-in's mirror units (L = 0.5u) differed from the reference's (L = 1u, 2u/2u
nref fingers at half the current); the DAC unit at Vds 0.46 V carries 12 % more than a diode
finger.
Fix: every mirror in the core now uses the reference's unit fingers; set sink, replica sink and
the DAC's step-down (13:1) were sized again at tt.

## comp bench: kickback figure read 1.2 V
Symptom: kick_mv = 1232 at tt, no mismatch.
Cause: the source nodes were named sp and sn, and the decision loop's meas results had the
same names: v(sp) then read the last sampled outp, not the node.
Fix: source nodes renamed srcp and srcn, meas results smp and smn; kick_mv = 12.7 at tt.

## trim_dac: the step at slow was a fifth larger than the LSB (first attempt)
Symptom: at the slow corner the largest step was 0.55 to 0.60 mV at code 31 against a mean
LSB of 0.49 mV (signoff sim dac, schematic).
Cause: the bits' weights were off by up to 1.8 % (bit 0 +1.8 %, bit 3 -1.2 % at slow -20 C,
least-squares weights): switches at 2 to 8 uA per um, gates at vdd, left each bit's units at
another drain voltage, and the 2u/2u unit carries ~3.5 % more per 100 mV of drain.
Fix: the switches are the units' cascodes, gates at vcas, one 1u/1u finger a unit in every
bit; bit errors fell under 0.25 % at the nine points (attempt two).

## trim_dac: a unit string of nref fingers sat in its knee at Vds 0.2 V
Symptom: with the units' drains at 0.2 V the output current moved 1.2 % as the TIA input
went from 0.35 to 0.65 V at 85 C (scratch, DAC alone, kit models).
Cause: a unit with its gate on nref runs at MNR's inversion level, whatever its length: its
saturation knee is ~0.2 V at 85 C, and the switch (in weak inversion) passes ~4 % of its
drain swing to the unit's drain.
Fix: R of the cascode bias from 7 to 9 rppd units: drains at ~0.25 V, 0.1 to 0.5 % over the
input range at every corner, and still 0.1 V across the switch at a 0.35 V input.

## trim_dac: an exact copy of I0 spreads the LSB by 27 % over the nine points
Symptom: attempt two (no DAC mirror, bit errors under 0.25 %) stepped 0.483 to 0.590 mV
over the nine points: span met, step missed everywhere but fast -20 C.
Cause: the step is 2 Iu / gm_pair; with Iu a fixed fraction of I0 = V0/R0 it follows V0/k
and the pair's gm in the stage, which move 0.357 to 0.452 mV for I0/13 (ideal copy,
scratch): k 0.998 to 1.122 and V0 with it over process, the pair's gm falling at fast 85 C.
The first attempt spread less (0.465 to 0.502 mV) only because its mirrors' drains followed
vdd and V(nref), which the corners tie to the process.
Fix: none inside the DAC, whose one input is nref: the trim current has to follow the
pair's gm (design notes, section 6.1).

## amp_core layout: mirrored devices missing
Symptom: Magic printed "Can't place a cell on an exact copy of itself" for every device of the
lower half; the lower rows were empty.
Cause: a generator call at the same point as an identical device is refused; the lower half was
first placed at the upper half's point and then flipped and moved.
Fix: each device is first placed at its own mirrored point; the script stops on a device that
was not placed, and `make layout` fails on Magic's errors.

## amp_core layout: LVS shorted outp to outn and inn to nbias
Symptom: LVS "the ports outp and outn are shorted; the ports inn and nbias are shorted"; DRC M4.b
and V4.b between two blocks.
Cause: a block's riser bank was not counted in its width, so the next block's bank fell on it.
Fix: each block starts its rows one micron of bank per riser slot in, and ends the same way.

## amp_core layout: DRC on via pads and on the rppd terminals
Symptom: M2.d, M3.d, M4.d (minimum area 0.144 um2) at standalone via pads; M1.b and V1.b at the
rppd terminals.
Cause: 0.3 um pads have 0.09 um2; the rppd generator already puts Via1 and a Metal2 pad on each
terminal, so the script's own Metal1 pad and Via1 made notches and cuts too close.
Fix: 0.4 um pads; the Rf straps join the generator's Metal2 pads, with Via2 straight on them.

## amp_core layout: Rf straps half a bar off (rppd 24 in the layout, 2 in the schematic)
Symptom: LVS found every rppd unit alone; DRC M2.b and V2.c1 beside the rppd pads.
Cause: `$w / 2` with w = 1 is integer division in Tcl (0), so every strap and via sat 0.5 um left
of its terminal.
Fix: every halving is `/ 2.0`.

## amp_core layout: dp carried 515 fF of wiring, 190 fF of it to outp
Symptom: the first clean extraction gave dp 515 fF and dn 515 fF of wiring, 190 fF between dp and
outp (Cf is 20 fF: that coupling is Miller capacitance across the TIA, ten times Cf).
Cause: every pMOS row held loads and bleeds of both sides, so the channel under each row ran dp
beside outp (0.3 um apart) along the whole 190 um array, in six rows; the two halves' channels
also faced each other 0.7 um apart on the axis (dp beside dn).
Fix: loads and bleeds in rows of their own (bleeds next to the axis), a vdd track between the two
signal tracks of a channel at 1 um spacing, vdd risers between the signal risers, 2.4 um between
the halves on the axis, drain and source vias at the channel end of each column only, and Rf, Cf
beside the TIA nMOS so outp does not cross the array: dp 126 fF, dp to outp 1.1 fF (signoff run
of signoff/amp_core.toml, extracted).

## amp_core layout: drain columns left open by a via anchor
Symptom: DRC M2.d at 1180 places and LVS with 1193 nets, after the vias were cut to the column end.
Cause: the coverage "+20" was built with `expr`, which turned it into 20: the generator then put
the via in the middle of the column, away from the script's Metal2 extension.
Fix: the coverage is the literal string +20 (anchored at the diffusion's channel end).

## amp_core layout: Metal1 notch at the rppd ring's tie
Symptom: DRC M1.b at (103.45, +-8.345).
Cause: the Metal1 tie from the Rf ring stopped 0.07 um above the TIA row's tap strip.
Fix: the tie reaches down into the tap strip.

## amp_core layout: dp shorted to dn where two rows share a channel
Symptom: LVS "the ports outp and outn are shorted; the ports dp and dn are shorted" after each
group's rows were paired about one channel (to halve the dp and dn tracks).
Cause: the two rows' units sit above one another with p and n alternating in both directions, so
a lower-row column reaching the far track (dp) ran over an upper-row column reaching the other far
track (dn) at the same x.
Fix: p and n alternate along a row only; units above one another are of one side, so the columns
that meet across the channel are of one net. dp wiring 126 to 103 fF, dp to dn 8 to 5.5 fF
(extracted, signoff/amp_core.toml).

## amp.toml with the drawn core: bw did not finish in 30 minutes
Symptom: `signoff sim` of a scratch configuration (signoff/amp.toml with amp_core listed by its
layout) stopped bw at tt 27 C after 30 minutes, 18 of its 21 operating points done, the last ones
through failed gmin stepping ("Pivot ... not found") and source stepping.
Cause: the extracted core holds every finger as a device (1182 a stage against 37 in the
schematic), three stages a bench, and the trim search solves 21 operating points.
Fix (not yet in amp.toml): with `patience = 8` the same run finished in 32 minutes: 197.8 MHz
against 220.4 MHz on the schematic (tt 27 C). The benches with the trim search need more minutes
once the core is extracted.

## cgm_bias: equal Vds for M1 and M2 took a tenth of Iref and k
- Symptom: with M2's Vds held equal to M1's (ideal cascodes, scratch, tt, 27 C), Iref = 59.7 uA
  and k = 1.00; shrinking Rb to get 70 uA back left k at 0.98.
- Cause: at 1.2 V, Vds2 - Vds1 was +0.15 V, and M2's barrier lowering (est. ~9 mV of Vth) was a
  tenth of Iref Rb. With the same M1 and Iref, k moves with Rb alone, so Rb cannot restore both.
- Fix: Vds2 - Vds1 held at ~0.13 V (separate cascode levels) and the pMOS mirror at 132:128;
  Iref 70.3 uA, k 1.089 at tt, 27 C.

## cgm_bias: first cascode attempts had no room at the corners
- Symptom (scratch operating points): one cascode level for M1 and M2 with a resistor under M1's
  cascode left that cascode in triode and gave a second operating point at 220 uA (tt, 1.2 V);
  the pbias replica of the cascoded M2 branch had its cascode 13 mV in triode at ss, 1.08 V, 85 C;
  M3 as a cascoded diode left its cascode 114 mV in triode at ff, 1.32 V, 85 C.
- Cause: vn (0.41 V at ff, 85 C) must hold Vds1 and the cascode's Vds; pbias sits one Vsg of the
  64u/1u unit below vdd (0.56 V at ss, 1.08 V); at ff, 85 C, Vsg3 is 0.35 V, short of two Vdsat.
- Fix: separate levels d1 and d2; pbias from a copy of the nbias unit whose Vds a cascode holds
  at nbias; M3 a plain diode, 4x wider (vpc 0.62 V at ss, 1.08 V, -20 C), and the copies
  cascoded at Vsd = Vsg3 - ~0.1 V. Least margins (Vds - Vdsat, scratch): 25 mV (MC1, ff, 1.32 V,
  85 C), 27 mV (M1, ss, 1.08 V, -20 C).

## cgm_bias: the cascoded core started late on the fast ramp
- Symptom: startup bench, slow corner, 10 ns ramp: 1243 ns (limit 1000).
- Cause: the ramp lifted vn to 0.33 V through MCP4's drain junction (in the n-well at vdd), so MSN
  released the injector before the core ran, and vn then leaked down for ~150 ns with M1's
  cascode still off; su rose through the 0.15 uA pull-up alone.
- Fix: CVN (1.3 pF MIM, vn to vss), CKSU (40 fF MIM, vdd to su) and MSI 2u/0.3u: 530 / 559 /
  615 ns at slow / tt / fast (signoff sim startup, 10 ns ramp).

## startup bench: the transient's initial point came from ngspice's fallback
- Symptom: signoff noted an operating point from the transient fallback at the slow corner, while
  the log showed gmin stepping converging: that was the on-state .op; the transient's own
  initial point (0 V supply) failed Newton, gmin and source stepping and left vn at -1.6 mV.
- Cause: at a 0 V supply and -20 C every device is off and the junctions leak ~1e-20 A, so the
  high-impedance nodes have no usable DC path (the .nodeset is not the cause: without it the
  same happened).
- Fix: `.options rshunt=1e12` in the bench (1 pA at 1 V on every node): the point converges
  without the fallback at every corner (at most by gmin stepping; vn 0.14 uV at slow).


## cgm_bias: the trim span at tt fell under 15 mV with the cascoded reference
- Symptom: dac bench at tt, 27 C: span 14.95 mV, LSB 0.475 mV (53ab622's cell: 15.15 mV,
  0.481 mV; signoff sim dac).
- Cause: I0 fell from 10.31 to 10.17 uA: the first cut's uncascoded nref feeds MP9 and MPP sat at
  Vsd ~0.8 V against M3's 0.5 V and read ~4 % high; cascoded, they read their ratios.
- Fix: R0 = 15.5 units (the last two in parallel): I0 = 10.36 uA at tt, 27 C (scratch).

## amp_core LVS: the schematic's wire estimates
Symptom: after the core's schematic gained its estimated wire loads, `signoff run
signoff/amp_core.toml` failed LVS: "the schematic holds ideal elements, which can't be drawn:
xpair/cwcs, cwdp, cwdn, ...".
Cause: signoff's LVS refuses plain capacitors in the schematic; the cw* cards are estimates that
the extraction replaces, not devices.
Fix: `make layout` copies cells/amp_core.spice, gm_pair.spice and tia.spice without their cw*
cards into build/layout/lvs/, and signoff/amp_core.toml names those copies as the schematic.

## amp_core extraction: Magic's merged devices carry one finger's junctions
Symptom: `ext2spice merge aggressive` wrote each bleed as one device with M=160 and as=0.68p,
ad=0.38p: the areas of one end finger, multiplied by 160 in simulation.
Cause: Magic keeps the first finger's as/ad/ps/pd on a merged device.
Fix: Magic writes one device a finger and layout/merge_ext.py merges them (w the sum, ng the
count, the fingers' areas and perimeters summed on their own side): xmn 16u ng=8 as=3.64p
ad=3.04p, xmb 304u ng=152 ad=57.76p, the kit's own values for those sizes.

## amp_core layout: bleed drain track on vdd
Symptom: DRC M3.b at the array's bank, and the bleed drains on no net, after the bleed rows got
their drain track over the units.
Cause: the row took the nets of its tracks from the loop's last unit, an end dummy (vdd), so
every drain track ran to a vdd riser; and via1 drawn as a 0.19 um box wrote no cut.
Fix: the nets are those of the row's devices; via1 boxes are 0.2 um, as in `stack`.

## amp_core layout: dp carried 107 fF of wiring after the resize
Symptom: with xmc added to the bleed rows the TIA inputs had 107 fF of wiring each (Magic, C
only), against 30 to 50 fF budgeted in the design review.
Cause: a scratch extraction with the bleed drains on nets of their own gave 79 fF of it to the
bleeds: 29 fF in the fingers' own contacts (84 drain strips a side beside the pbias gates), the
rest in 84 Metal2 columns a side crossing a three-track channel and two 155 um tracks beside a
vdd track. The pair and the TIA row held 24 fF; the TIA's dp track ran 35 um to its bank.
Fix: bleed rows of one side each (p n n p above the axis, n p p n below: one centroid), each
with its drain track on Metal3 over its units and vdd on Metal2 over them (no columns), contacts
over 60 % of a finger, rows from the left bank, dp and dn risers with a free slot beside them,
the TIA's dp tracks rising under the dp strap: 69.1 fF (dn 69.6 fF, balance 0.70 %), Magic's
extraction of signoff/amp_core.toml. A bank with dn two slots beyond dp's vdd slot gave 1.6 %:
dn's four tracks were 4 um longer each.

## amp.toml with the drawn core: a device a finger
Symptom: the bw bench on Magic's extraction of the core (1182 devices a stage) took 32 minutes at
tt 27 C, too long for CI at nine points and several benches.
Cause: every finger of the extraction is a device of its own.
Fix: signoff/amp_core.toml signs off on the merged extraction (`extracted`, 44 devices). On the
resized core, `signoff sim` of a scratch configuration (signoff/amp.toml plus the core's
[[cell]]), tt 27 C, one core: bw 213.4 MHz in 1 min 18 s merged, 213.5 MHz in 4 min 1 s with a
device a finger (the resized schematic converges faster than the old one), 236.9 MHz in 1 min 9 s
on the schematic.

## cmfb: 18 mV of offset from its set sinks' drains
Symptom: the output common-mode loop held the outputs 18 mV apart at fast -20 C (its error
amplifier drove nMOS set sinks at the TIA inputs).
Cause: the two sinks' drains sat 0.33 V apart, and the 0.5 um devices' drain-induced barrier
lowering turned that into a differential current.
Fix: the error amplifier's output pcm drives a trimmed part of each bleed (16 of 168 fingers),
whose drains both sit a pbias-density Vsg below vdd: 2 mV.

## vcm_replica: X0 flat over process left the hot corners short
Symptom: margins bench, 85 C: headroom 26 to 40 mV at slow, 71 mV at fast (the row asks 50).
Cause: X0 = V0/2 (I0 into 8 of Rb's units) does not move with process, while the tail's
Vdsat + 50 mV (the window's floor) rises from slow to fast and the TIA load's limit (its
ceiling) falls; at slow the ceiling was under X0.
Fix: X0 = (3/7) I0 4 Rb + Iref Rb: Iref Rb rises from slow to fast and carries X0 with the
floor; margins 56.8 / 62.0 / 61.3 mV at slow / tt / fast 85 C (signoff sim margins, schematic).

## benches: ten spice3 gmin steps left operating points unsolved
Symptom: with the new replica, the margins bench at tt -20 C, slow -20 and 27 C and fast 27 C
ended without an operating point: gmin stepping and source stepping failed and the transient
fallback stopped ("timestep too small").
Cause: `.options gminsteps=10` (taken for speed: about four times faster than the default on
the old cells) selects spice3's fixed gmin stepping, which fails on most operating points of
these netlists and leans on source stepping; the new X0 string made source stepping fail too.
ngspice's KLU solver had failed at slow -20 C before.
Fix: the default dynamic gmin stepping in every bench: margins at fast 27 C in 1 min 45 s
against 1 min 2 s, with 2 gmin failures against 20 and no source stepping failure; chain at
fast -20 and 27 C about 1.4 times slower, the same figures. That alone left the chain at tt
85 C with 10 of its 21 operating points after 12 minutes (singular matrices at the rppd units'
inner nodes); with rshunt = 1 TOhm on every node it ran in 139 s (2 gmin failures). rshunt is
set once, for every bench, in signoff/amp.toml's [spice] options.

## dac and chain benches: a seed without an operating point (open)
Symptom: signoff run, dac at slow, seed 7: no figures, its first operating point failed (dynamic
and true gmin stepping, source stepping and the transient fallback); `make chain-seeds`, seed
5: one of stage 2's 21 trim-search operating points failed the same way. The nine nominal
points of every bench converge.
Cause: not traced. The failing point moves with the netlist: with the supply's level read from
its source instead of a first operating point, seed 7's first point converged and one of its
64 code points failed. That point converged with spice3's ten gmin steps (every point of seed 7
did, in a scratch rerun of the signoff run's deck), which had left four of the margins bench's
nine points unsolved; 500 or 300 Newton iterations (itl1, itl6) did not help.
Fix: none yet. The benches stay as the signoff run had them; a retry of a failed point with the
other gmin stepping is the next attempt. With the wire estimates inside the undrawn blocks
(c006017) every point of seed 7 converged in CI's signoff run: the netlist changed, not the
cause, so the failure stays open. The chain's seeds record the miss.

## sar_tb: every case failed with "trim table not settled"
Symptom: with a development parameter file of the model (poles at 1.1 ns) the bench printed
failures = 75, one in each case: "trim table not settled: the case cannot be judged".
Cause: the reference instance held each code for 8 ns, and its readings 1 ns apart still
differed by more than 1 uV (a 5 mV code step needs about 9 time constants to come within 1 uV).
Fix: 12 ns a code and 12 ns more for the first code's jump from mid-scale; the same file then
gave failures = 0 over 75 cases.

## model bench: the trim's reset code counted twice
Symptom: `make model-records`, the chain's long spectrum on the model: the second harmonic above
the third at slow (-53 dBc at 4 MHz), where the chain's search had left each stage near zero.
Cause: the transfer sweep was taken at code 100000, so it held that code's trim current (2.7 mV
at the output), and the model added the trim current of its own code on top: every model stage
sat twice that code's offset away from the transistors'.
Fix: tools/model_bench.py shifts the sweep by the reset code's input-referred trim (vod0 over
the sweep's slope) before writing it, so the curve is the pair's alone. The gain at 10 MHz did
not move (-0.0016 dB at tt before and after); the second harmonic then comes from the chain's
own trim residue (docs/design.md, section 12.1).

## idd: no figure after the quiet window became the deck's
Symptom: CI's signoff run at 2420950: supply_current "1 of 1 runs gave no value", ngspice
"Undefined parameter [tquiet]".
Cause: benches/stage_sar.inc took the quiet window and the tone's length from the deck (so that
cal could run shorter ones than func); func.sp and cal.sp set them, idd.sp, which includes the
same file, did not.
Fix: idd.sp sets the func bench's values (signoff sim idd at tt: 2.0905 mA, as before).

## CI time over the half hour
Symptom: `.ci/run` took 33 minutes at c006017; the three func runs (11 minutes each) start only
when the rows before them in the locked order (chain, bw, hd3, cal, noise, loop, idd, dac,
comp) have had their turn on the eight cores.
Cause: those rows' runs are about 130 CPU-minutes; the func transient is stepped by its clock
(0.2 ns on average over 14.6 us), not by its maximum step (0.5 ns gave the same 71,703 points
and 10.8 minutes at tt) nor by the solver (KLU and Sparse took the same time on the dac bench).
Fix: runs that measured the same at a coarser grid: hd3 at 100 ps steps (-54.318 against
-54.312 dBc), comp at 0.4 mV a clock over the same +-20 mV (four seeds within the step's
quantisation), cal with a 1 us quiet window and a 0.6 us tone (two seeds equal to five digits);
the SAR bench at 50 ps steps; the core's configuration and the tests beside the stage's.
A DC sweep of the trim code in place of 64 operating points was tried and dropped: every
point still went through gmin stepping.

## loop, cmloop and the model's parameter runs without amp's wire estimates
Symptom: reading the change over, the three benches that lay amp's blocks out themselves (to
reach dp, fbp, pcm and the outputs inside amp) carried none of amp's estimated wire loads
(loop, cmloop) or a copy of four of them (the model's parameter runs): the stage under test
was lighter than the product's.
Cause: the estimates were written inline in amp's subcircuit, so a bench that could not use
amp could not use them either.
Fix: cells/amp.spice holds them as one subcircuit, amp_wires, which amp and the three benches
instantiate on the same nets. At tt 27 C (signoff sim): loop's PM 76.79 / 78.49 deg (was 76.87
/ 78.59), peaking 0.172 dB (0.169), cmloop 76.36 / 86.53 deg (76.50 / 86.49), the model's
gain_err_db -0.00162 (-0.00160); bw unchanged (220.544 MHz).

## sar_flow: OpenSTA timed no clock gating check at the clock pin's gate
Symptom: with the clock stopped at its pin's first cell (u_clk_gate, sg13g2_and2_1, enabled by
a flop on the gated clock's falling edge), `report_checks -to u_clk_gate/A` printed "No paths
found", with gated clock checks enabled; the enable's path was timed nowhere. The same query on
u_cmp_gate/B (done gating cmp_clk) found nothing either.
Cause: the enable's flop runs on the gated clock, so gclk -> flop -> en -> gclk is a loop in the
timing graph; OpenSTA breaks it at u_clk_gate's A -> X arc (`report_disabled_edges`: "u_clk_gate
A X loop") and infers a gating check only through an arc it can search (a scratch netlist with
the enable's flop on the ungated clock got one). u_cmp_gate's output reaches no register, so
it is not in the clock network that inference looks at.
Fix: flow/sar_cal.sdc declares the same checks as data checks (the gate's clock pin related, the
enable constrained) with multicycles that put each setup on the next clock edge and each hold on
the launching edge (data checks are zero-cycle); sta_corner.tcl prints each gate's setup and
hold slack and flow/figures.py fails when one is missing.

## sar_tb: five minutes a run with the counted decisions
Symptom: the first cut with counted-decision cases ran 5 min 11 s (75 cases took 40 s before).
Cause: the model's fixed-step update runs for the whole simulated time; one N = 1024 search is
246 us, and the first cut ran one on the model after the other cases (332 us in all), then two
forced ones back to back on one instance (492 us).
Fix: the model's own cases stop at N = 128 (avg 7); the forced cases (no model) run on six
instances at once, at most one N = 1024 search each: 246 us simulated, 2 min 40 s.

## sar_tb: the after-done check counted the last pulse's end
Symptom: every case failed with "2 clock edges after done" once the check also watched the
clock gate's enable.
Cause: the gated clock and the enable each fall once after done rises: the falling edge that
ends the pulse which set done, when the enable drops. The check counted every edge.
Fix: over the window after done, cmp_clk may not move at all, the gated clock and the enable may
each fall once and must end low; a rise of either counts.

## test_kit_cells: the clock gate's compile test named the old cell
Symptom: `make test` failed test_compiles_without_the_library_warnings: "Unknown module type:
sg13g2_and2_1" and "sg13g2_nor2_1".
Cause: the test compiled rtl/sar_cal.sv with sg13g2_lgcp_1 alone, the cell the RTL used before.
Fix: the test takes the cells the RTL now instantiates; a second test keeps the check that a
cell built on a primitive (sg13g2_lgcp_1) comes with it.

## The chain's calibration decided on noise (one decision a bit)
Symptom: on the model with each stage's noise on (make model-cal-noise, 200 seeds at slow, one
comparator decision a bit, the SAR of before), stage 3's offset left at its own input spread
from -11.9 to +14.2 mV (sigma 4.5 mV): 124 of the 200 seeds beyond +-2 mV; stage 2's reached
-2.03 mV in one seed. The noise-free model (records/model_cal.csv) and the transistor chain
(make chain-cal, a transient with silent devices) could not show it.
Cause: each bit is one decision on the stage's output, where the noise of the stages before
it, referred to the stage's own input, is 0.08 / 0.71 / 6.8 mV rms at slow (stages 1 / 2 / 3)
against a 0.5 mV LSB.
Fix: counted decisions (rtl/sar_cal.sv, avg strap, N = 2**avg a bit, majority), sized from
the model's noise at each stage's comparator: avg 0 / 3 / 10 (docs/design.md, section 12.2).

## The model's step was slow in Icarus
Symptom: one model stage took about 20 us of CPU a step (three stages: 75 s for 20 us of
simulated time at 20 ps steps); the chain's calibration with N = 1024 (250 us) would have
taken some 3 CPU-hours a seed.
Cause: each step called automatic functions (sink, shape, trim_current), for each of which
Icarus allocates a frame; shape() bisected 600 points; the trim current was summed over the
bits every step. A 64-bit splitmix64 generator for the noise cost another 6 us a sample.
Fix: the step's arithmetic written out in the always block, the sweep's segment kept from the
last step, the trim current recomputed only when the code or the mismatch changes, the noise
from the standard's $dist_normal: 4.7 us a stage-step quiet, 7 with noise. The model bench at
tt gave gain_err_db -0.00179 dB against -0.00181 dB before the change (its 10 MHz window is now
exactly five periods); the HD3 and spectra records were not rerun.

## chain_cal_tb's time-out never fired
Symptom: reading chain_cal_tb over for the longer searches: `wait (done1 === 1'b1 ||
$realtime - t_rel > 3000)` is re-evaluated only when done1 or t_rel changes, never because time
passes, so a stage that never finished would have hung the run instead of being recorded.
Cause: a wait's condition has no sensitivity to time.
Fix: fork a wait on done against a delay to the stage's deadline (6 N + 3 clocks after the
stage before), join_any, disable fork.

## margins with mismatch: an operating point that failed every aid
Symptom: the margins bench with ten seeds at slow (signoff sim, -20 and 85 C) gave no value at
-20 C, seed 4: stage 1's trial of bit 4 (the third op of the trim search) failed dynamic and
true gmin stepping, source stepping and the transient op ("timestep too small"), every node
nan; the run went on with an empty plot.
Cause: a from-scratch operating point of four high-gain stages DC-coupled, three of them driven
to their rails by the first stage's trial code; ngspice's stepping lost it. The trim search
would have decided the bit on whatever the failed op left (design review, lesser remarks).
Fix: every op of the search and of the dac bench is benches/op_checked.inc, which fails the run
when an op makes no new plot (an empty plot fails it at the first read); and the search's ops run
with rshunt = 1 GOhm in place of 1 TOhm, which converged that trial (scratch copy of the run,
plain ngspice) and gave the nominal slow -20 C margins within 0.01 mV. Tried first and dropped:
method=gear with reltol=1e-4 mended that trial and then failed the nominal run's last op; gmin
= 1e-10 and method=gear alone did not mend it.

## Headroom under mismatch: a stage's load against the next stage's vcm
Symptom: margins with ten seeds at slow 85 C, each stage's loop on the next stage's vcm: headroom
25.9 to 67.8 mV, 10 of 30 stage values under 50 mV (stage 3 of seed 9 at 25.9 mV: its load at
the output's peak swing); the windows stayed at 53.1 mV or more.
Cause: each stage's output sits at the next stage's vcm, and vcm moves with that stage's Iref:
a scratch run of the reference and the replica alone (20 seeds, slow 85 C, schematic) gave vcm
sigma 14.9 mV, 0.90 correlated with Iref (sigma 4.5 %; 0.29 V of vcm per unit of relative Iref,
6.2 mV left when Iref's part is taken out: the replica's pair unit, its amplifier's offset,
3.5 mV sigma). A stage whose next stage wants a high input common mode keeps 1.08 - vcm - 0.1 V
- Vdsat for its load, 57 mV nominally at slow 85 C. The same spread sat on each stage's own
output before (it followed its own vcm); no bench looked at the headroom with mismatch.
Fix: not made; the row headroom_mismatch stands in signoff/pending with this attempt. The
reference's Iref spread is set by its M1/M2 units (one and four units of 8u/0.3u over Iref Rb
~0.1 V); larger units at the same density (Rb and Rf scaled with them) would cut it.

## The gate-level netlist's clock-tree load cells
Symptom: tools/gl2spice.py stopped on the flow's netlist of the counted-decision logic with
"clkload0: pin Y of sg13g2_inv_1 unconnected" (today's logic converted without it).
Cause: clock tree synthesis adds inverters as dummy loads that balance the tree's leaves
(clkload0 to clkload5); their outputs drive nothing, and the netlist leaves the pin out.
Fix: an output pin left open gets a node of its own (nc_INSTANCE_PIN), listed in the generated
file's header; an open input is still an error (tests/test_gl2spice.py has both).

## The logic at transistor level is slow to simulate
Symptom: 200 ns of one gate-level SAR alone (the counted-decision logic, 381 cells, 2,966
transistors) took 153 s in ngspice; the first spur run (three SARs of today's 68 cells, the
10 ns ramp and 1 us before reset, 7.06 us in all) took 55 minutes at tt.
Cause: device evaluation: in a 40 ns run of that SAR, 15.7 of 17.5 s of transient time was
loading the matrix (PSP103 through OSDI, some 4 us a transistor and iteration), and the clock's
100 ps edges hold the step near 0.1 ns while the logic switches.
Fix: KLU (118 s against 153 s for the 200 ns); the supply at DC from the operating point and
stage 1's reset released 0.2 us in (no ramp, no 1 us wait); the clock-running and
clock-stopped cases as two benches side by side on two cores (make spur), 4.05 us each.

## The model bench failed in CI: $ROOT in an included file
Symptom: the first CI run after the model's and the common-mode work were merged (835081c)
ended SIGNOFF FAIL: model_gain and model_bw gave no value at the three corners, "Cannot read
environmental variable ROOT" in model_gain.log.
Cause: tools/model_bench.py writes its decks with $ROOT replaced in their own text, but
benches/coded_stage.inc, which model_gain.sp and model_bw.sp include, had come to include
benches/code_pins.inc through $ROOT, which ngspice reads from the environment; the model
bench's runs on its own branch predate that include, and the bench was not rerun after the merge.
Fix: the model bench sets ROOT in its environment before it runs ngspice (signoff sim model at
tt: gain_err_db -0.0018, bw_err_pct +4.65, as before).

## The model's trim table took a failed operating point at slow
Symptom: reading the change over, a six-seed run of the model's chain calibration (the
noiseless `make model-records` path, at today's slow parameters) failed two seeds: stage 2
ended on code 41 with 1.5 and 2.3 mV left at its input, which stage 3 could not trim (codes 60
and 63), whatever the count of decisions.
Cause: benches/model_params.sp reads the trim DAC's current at each code from an operating
point; at slow the op of code 41 failed gmin and source stepping, and the bench took what
ngspice left: 11.78 uA between 15.06 and 18.58 uA. The trim search's fix (op_checked) had not
been carried to this deck, which has the same loop of ops.
Fix: its ops are benches/op_checked.inc, the trim sweep at rshunt = 1 GOhm as the trim search
has it: code 41 reads 16.81 uA, the other codes move by 10 nA or less, the six seeds all
calibrate, and the model rows are unchanged (model at tt, slow, fast). The committed records
do not show the glitch: in records/model_cal_noise.csv the 20 stage-2 and stage-3 searches
(after) that end on code 41 leave -1.12 to +0.70 mV, mean -0.07 mV, against a mean of -0.19 mV
over all of them (a current 5 uA short at code 41 would move each by some -1.4 mV); and
model/params_tt.txt's steps lie within 0.7 % of their mean.

## The model bench lost a cell of the stage
Symptom: with the comparator's low pass in amp, the model bench stopped at every corner with
"unknown subckt" (seen on the model's branch before its merge).
Cause: the model bench lists its blocks in its own `cell` key of signoff/amp.toml; cmp_lp went
into the library's cells but not into that list, and benches/model_params.sp lays the stage's
blocks out itself.
Fix: cmp_lp in the model bench's cell list; `make model-corners` gave lp_tau_ns 51.99 / 62.19 /
42.83 ns (tt / slow / fast).

## The decisions a bit counted the settling clocks
Symptom: the first noise_cal run with the low pass (settle 8) printed decisions_per_bit = 9 for
stage 2, whose N is 1, and a bit with 3 of 9 positive.
Cause: tools/chain_cal.py split the edges from release to done into six equal bits and counted
every edge, the settling ones too; the bench did not say how many clocks a bit settle.
Fix: the benches write each SAR's settle strap as an event (settle1 to settle3), and
decision_counts drops the first S edges of each bit (tested with settling decisions that say
the opposite of the counted ones). The 3 of 9 is the path following the code change: while a
bit settles its decisions may take the previous code's sign (that run had no noise put in).

## The chain's offset drifts out of the output's budget after calibration
Symptom: the chain calibrated at 27 C with codes held (make chain-drift, ten seeds at tt and at
slow): at 85 C seven seeds of ten at each corner put the output's DC beyond +-125 mV; tt seed 10
put -63.5 mV at stage 3's input (-633 mV out).
Cause: each stage's own offset drifts with temperature (stage 1: -0.60 to +0.42 mV from 27 C to
-20 and 85 C) and stage 1's reaches stage 3's input some hundred times. It does not follow the
trim code (seed 10's stage 1 sits at code 32 and drifts most): the raw offset's own temperature
coefficient.
Fix: none in the circuit; a recalibration each 10 C of die temperature from the last one
(docs/design.md, section 15).

## The pair's window under mismatch missed after a new draw
Symptom: CI's run at 2fb5ac5 failed cm_window_mismatch, a row met before: 46.7 mV at slow 85 C,
seed 2, stage 2's pair (53.3 mV at least before).
Cause: cmp_lp's devices entered each stage, and ngspice draws every device's mismatch from one
sequence in netlist order, so every seed drew anew; the row had held by the draw (sigma near
7 mV about 60.9 mV). The largest term is the stage's Iref spread, which moves X0 through its
Iref Rb part more than it moves the tail's Vdsat.
Fix: the replica's pair units, its amplifier's pair and the loop's error pair at four times
their area, the X0 generator at four times its area and density, X0 2 % higher: 52.2 mV at
least (design notes 5.2), for 5.5 mV of the load's nominal headroom at slow 85 C (51.2 mV). Not
fixed: Iref's own spread (design review R17).

## The drift bench hung on a failed operating point
Symptom: `make chain-drift` after the replica's new sizes: slow seed 9 ran 17 minutes where the
others took three; its log shows the -20 C operating point failing (gmin and source stepping,
then the transient op), NaN node voltages, and the null search's arithmetic failing after it.
Cause: the temperature steps' operating points ran at the configuration's 1 TOhm rshunt, where
the trim search takes its own at 1 GOhm (benches/trim_search.inc); a failed op in a control
loop does not stop ngspice in batch mode, so the bench went on from garbage.
Fix: the temperature steps at the trim search's aid, 1 GOhm: every seed of both corners ran
(five and a half minutes a corner on eight cores); stage 1's ranges as in the run before the
new sizes, the rule's steps within 0.3 C of it. benches/op_checked.inc, and the drift bench's
own checks (no null of stage 3's input in ten steps, a failed ac), now end ngspice with exit
status 1 (`quit 1`) where they only printed an error and went on; a NaN output ends the drift
bench through its null search. An op that fails into a new plot of its own is still not caught
by op_checked (not reproduced here).
