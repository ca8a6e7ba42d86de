* cgm_bias: constant-gm (beta-multiplier, K = 4) reference with start-up, and the trim/step
* reference nref, for the twinpair amplifier. IHP SG13G2: sg13_lv devices, rppd, cap_cmim only.
*
* Ports: vdd vss nbias pbias nref
*   nbias  gate of a diode nMOS unit (XMN6, 64u/1u) carrying Iref; the pair's tail is 10 such units
*   pbias  gate of a diode pMOS unit (XMP8, 64u/1u) carrying Iref; the TIA loads and bleeds mirror it
*   nref   gate of a diode nMOS unit (XMNR, 4u/2u) carrying I0 = V0/R0, V0 held over temperature
*
* Core: XM1 (the gm unit, 8u/0.3u, 4 fingers of 2 um) and XM2a..d (four such units, separate
* instances) share the gate vn; Rb in M2's source makes Vgs1 - Vgs2 = I2 Rb, so gm1 = k/Rb, k near 1
* for K = 4. The amplifier's pair devices are 5 of the same unit at the same current density.
* Iref is M1's current; nbias and pbias carry it.
*
* Supply: every device whose drain would follow vdd is cascoded, so Iref and k hold from 1.08 to
* 1.32 V. M2's drain is held by XMC2 at d2 (~0.43 V), M1's by XMC1 at d1 (~0.20 V), each level a
* diode of the cascode's own density on a string of Rb's rppd unit fed by a copy of the core current
* (Iref/6, Iref/7): d1, d2 and Iref Rb all scale alike with temperature and the rppd corner.
* The 0.3 um unit's barrier lowering still acts, now as a fixed offset: Vds2 - Vds1 ~0.13 V lowers
* Vth2 against Vth1 and, with the pMOS mirror ratio M4:M3 = 132:128, sets Iref = 70 uA and k = 1.09
* at tt, 27 C (with equal Vds and a 1:1 mirror the same Rb gives 60 uA and k = 1.00: scratch run
* with ideal cascodes).
* The pMOS mirror M3 (diode) : M4, M5 (cascoded at vcp) keeps M4 and M5 at Vsd = Vsg3 - ~0.1 V,
* whatever the supply; M3 is wide (Vsg3 ~0.40 V) so that vpc leaves room for XMC2 at 1.08 V.
* All MOS mirror and core devices use 2 um fingers; only the start-up devices do not.
* Junction areas and perimeters (as, ad, ps, pd) are left at 0 on purpose: the kit's sg13_lv_*
* subcircuits then compute them from w and ng.
* One rppd unit (w=1u l=10u, ~2.6 kOhm at 260 Ohm/sq) builds Rb (2 in parallel), R0 (15.5)
* and the cascode strings Rc1 (8) and Rc2 (14), so each level is a count of units times Iref Rb.
* Figures in the comments: tt, 1.2 V, 27 C, scratch operating-point runs of this cell alone.
*
* nref: I0 = Vgs(MNA)/R0 + I_P, so V0 = I0 R0 = Vgs(MNA) + (I_P/I2)(R0/Rb) I2 Rb:
*   a CTAT part, the Vgs of MNA (24u/1u in weak inversion at I_D = I2/8), and a PTAT-like part
*   from the core (I2 Rb). I_P = I2/16 (eight fingers of the core pMOS unit). MNA's size and the
*   R0 count set zero slope near 27 C. Over process V0 follows the rppd corner (I2 Rb does), so
*   I0 = V0/R0 moves less than V0.
*   The Vgs loop (MNA senses a, MNB and the mirror MPE/MPF feed R0) keeps every node one Vgs from
*   a rail, so it works at 1.08 V. CC (Miller, d to a) makes it stable. It has no zero-current
*   state of its own: with I_D > 0 and MNA off, d rises and turns MNB on, so it starts with the core.
* Start-up: a weak pull-up (MSP1..4, ~0.15 uA) through RSU holds su high while the core is off, and
*   CKSU lifts su with a fast supply ramp; MSI then pulls vpc low (the pMOS mirror feeds M1) and MSI2
*   pulls vcp low (the pMOS cascodes conduct). Once vn rises, MSN pulls su to vss and both are off.
*   On-state cost: the pull-up current (read as the drop across RSU, which is one Rb unit, i.e.
*   2 Rb) and MSI's and MSI2's leakage.

.subckt cgm_bias vdd vss nbias pbias nref

* ---- core, M1 side: vdd - M4 - MCP4 - vn - MC1 - d1 - M1 ---------------------------------------
* M4: 132 fingers against M3's 128 (ratio 1.031), with the barrier-lowering offset sets Iref and k.
XM4   p4   vpc  vdd  vdd sg13_lv_pmos w=264u l=1u ng=132
* MCP4: M4's cascode; its drain vn is fixed, so L = 1u will do: M4's Vsd moves < 20 mV from 1.08
* to 1.32 V (most of it from vcp's sink, not from MCP4).
XMCP4 vn   vcp  p4   vdd sg13_lv_pmos w=64u l=1u ng=32
* MC1: cascoded diode, M1's gate is MC1's drain. Drain at vn (fixed), so short L; wide for a low
* Vdsat: vn (0.41 V at ff, 1.32 V, 85 C) must hold Vds1 plus MC1's Vds, both saturated.
XMC1  vn   vcas1 d1  vss sg13_lv_nmos w=384u l=0.5u ng=192
* M1: the gm unit; moderate inversion at 70 uA (vn ~0.46 V), Vds1 = d1 ~0.20 V (the pair's ~0.26 V).
XM1   d1   vn   vss  vss sg13_lv_nmos w=8u l=0.3u ng=4
* CVN (~1.3 pF MIM): MCP4's drain junction sits in the n-well at vdd and would lift vn with a fast
* supply ramp; MSN would then release the injector before the core runs.
XCVN  vn   vss  cap_cmim w=30u l=30u

* ---- core, M2 side: vdd - M3 (diode) - vpc - MC2 - d2 - M2a..d - sb - Rb ----------------------
* M3: plain diode, 4x the unit width for Vsg3 ~0.40 V (vpc 0.62 V at ss, 1.08 V, -20 C).
XM3   vpc  vpc  vdd  vdd sg13_lv_pmos w=256u l=1u ng=128
* MC2: M2's cascode; its drain vpc follows vdd, so L = 2u: d2 moves 20 mV from 1.08 to 1.32 V,
* 8 mV of it MC2's own (the rest is its feed's output conductance).
XMC2  vpc  vcas2 d2  vss sg13_lv_nmos w=128u l=2u ng=64
* M2: K = 4 units, separate instances (each its own mismatch draw).
XM2a  d2   vn   sb   vss sg13_lv_nmos w=8u l=0.3u ng=4
XM2b  d2   vn   sb   vss sg13_lv_nmos w=8u l=0.3u ng=4
XM2c  d2   vn   sb   vss sg13_lv_nmos w=8u l=0.3u ng=4
XM2d  d2   vn   sb   vss sg13_lv_nmos w=8u l=0.3u ng=4
* Rb: two units in parallel, ~1.3 kOhm: I2 Rb ~90 mV.
XRb1  sb   vss  vss rppd w=1u l=10u b=0
XRb2  sb   vss  vss rppd w=1u l=10u b=0
* CP (~2 pF MIM, vdd to vpc): holds the pMOS gates' Vsg through supply steps, and keeps a supply
* ramp from seeding the core through vpc's capacitance to vss, so that start-up rests on MSI alone.
XCP   vdd  vpc  cap_cmim w=36u l=36u

* ---- nMOS cascode levels: d2 = I Rc2 (14 units), d1 = I Rc1 (8 units) -----------------------------
* Each diode has its cascode's density and sits at its cascode's source voltage (equal body
* effect), so the cascode's source lands on the string's top. Feeds: L = 2u for less supply pull.
XMPC2 vcas2 vpc vdd  vdd sg13_lv_pmos w=76u l=2u ng=38
XMB2  vcas2 vcas2 cb2 vss sg13_lv_nmos w=20u l=2u ng=10
XRc2_1  cb2   rc2_1  vss rppd w=1u l=10u b=0
XRc2_2  rc2_1 rc2_2  vss rppd w=1u l=10u b=0
XRc2_3  rc2_2 rc2_3  vss rppd w=1u l=10u b=0
XRc2_4  rc2_3 rc2_4  vss rppd w=1u l=10u b=0
XRc2_5  rc2_4 rc2_5  vss rppd w=1u l=10u b=0
XRc2_6  rc2_5 rc2_6  vss rppd w=1u l=10u b=0
XRc2_7  rc2_6 rc2_7  vss rppd w=1u l=10u b=0
XRc2_8  rc2_7 rc2_8  vss rppd w=1u l=10u b=0
XRc2_9  rc2_8 rc2_9  vss rppd w=1u l=10u b=0
XRc2_10 rc2_9 rc2_10 vss rppd w=1u l=10u b=0
XRc2_11 rc2_10 rc2_11 vss rppd w=1u l=10u b=0
XRc2_12 rc2_11 rc2_12 vss rppd w=1u l=10u b=0
XRc2_13 rc2_12 rc2_13 vss rppd w=1u l=10u b=0
XRc2_14 rc2_13 vss    vss rppd w=1u l=10u b=0
XMPC1 vcas1 vpc vdd  vdd sg13_lv_pmos w=64u l=2u ng=32
XMB1  vcas1 vcas1 cb1 vss sg13_lv_nmos w=60u l=0.5u ng=30
XRc1_1  cb1   rc1_1  vss rppd w=1u l=10u b=0
XRc1_2  rc1_1 rc1_2  vss rppd w=1u l=10u b=0
XRc1_3  rc1_2 rc1_3  vss rppd w=1u l=10u b=0
XRc1_4  rc1_3 rc1_4  vss rppd w=1u l=10u b=0
XRc1_5  rc1_4 rc1_5  vss rppd w=1u l=10u b=0
XRc1_6  rc1_5 rc1_6  vss rppd w=1u l=10u b=0
XRc1_7  rc1_6 rc1_7  vss rppd w=1u l=10u b=0
XRc1_8  rc1_7 vss    vss rppd w=1u l=10u b=0

* ---- pMOS cascode level: vcp = vdd - Vsg(MPB1) - Vsg(MPB2) -------------------------------------
* MPB1 is M3's unit at 1/16 of its current density, MPB2 the cascodes' density: the cascoded
* devices sit at Vsd = Vsg3 - ~0.1 V at any supply. Sink: two nbias fingers (Iref/16).
XMPB1 qb   qb   vdd  vdd sg13_lv_pmos w=256u l=1u ng=128
XMPB2 vcp  vcp  qb   vdd sg13_lv_pmos w=4u l=1u ng=2
XMNS  vcp  nbias vss vss sg13_lv_nmos w=4u l=1u ng=2

* ---- nbias: diode nMOS unit at Iref ------------------------------------------------------------
* M5/MCP5: M4's twin, so nbias carries M1's current. MN6 64u/1u: weak-moderate inversion, vdss
* ~0.13 V at 70 uA, for a tail of 10 units at Vds ~0.25 V.
XM5   p5   vpc  vdd  vdd sg13_lv_pmos w=264u l=1u ng=132
XMCP5 nbias vcp p5   vdd sg13_lv_pmos w=64u l=1u ng=32
XMN6  nbias nbias vss vss sg13_lv_nmos w=64u l=1u ng=32

* ---- pbias: diode pMOS unit at Iref -------------------------------------------------------------
* MN8, a copy of the nbias unit, feeds the pbias diode with its Vds held at nbias by MC8: an
* uncascoded copy at Vds = pbias would read +25 % (barrier lowering of the lv nMOS in weak
* inversion). MC8's gate is nbias + Vgs(MC8): MB8 (MC8's density) on MN6b (MN6's density), fed
* with Iref/8 by MPN. MC8: L = 2u, its drain pbias follows vdd.
XMN8  x8   nbias vss vss sg13_lv_nmos w=64u l=1u ng=32
XMC8  pbias vcasn x8 vss sg13_lv_nmos w=64u l=2u ng=32
XMPN  vcasn vpc vdd  vdd sg13_lv_pmos w=32u l=1u ng=16
XMB8  vcasn vcasn x8b vss sg13_lv_nmos w=8u l=2u ng=4
XMN6b x8b  x8b  vss  vss sg13_lv_nmos w=8u l=1u ng=4
* MP8 64u/1u: vdss ~0.18 V at 70 uA (TIA loads and bleeds: ~5 units each at Vds ~0.3 V).
XMP8  pbias pbias vdd vdd sg13_lv_pmos w=64u l=1u ng=32

* ---- nref: I0 = Vgs(MNA)/R0 + I2/16 -----------------------------------------------------------
* MP9: 16 fingers of the core pMOS unit, I_D = I2/8 (~8.5 uA), bias of the Vgs sensor MNA;
* cascoded like M4 so that I_D holds with the supply.
XMP9  p9   vpc  vdd  vdd sg13_lv_pmos w=32u l=1u ng=16
XMCP9 d    vcp  p9   vdd sg13_lv_pmos w=8u l=1u ng=4
* MNA 24u/1u: weak inversion (Vgs ~0.25 V), its Vgs falls ~0.5 mV/K at the PTAT-like I_D.
XMNA  d    a    vss  vss sg13_lv_nmos w=24u l=1u ng=12
* MNB: gain stage of the loop; MPE/MPF return its current (I_C ~6 uA) into R0 at node a.
XMNB  e    d    vss  vss sg13_lv_nmos w=2u l=1u ng=1
XMPE  e    e    vdd  vdd sg13_lv_pmos w=4u l=1u ng=2
XMPF  a    e    vdd  vdd sg13_lv_pmos w=4u l=1u ng=2
* CC: Miller capacitor across MNA (d to a), ~0.6 pF: dominant pole, loop crossover ~gm_MNB/CC.
XCC   d    a    cap_cmim w=20u l=20u
* R0: 15.5 units (15 in series, the last two in parallel, ~40 kOhm, R0/Rb = 31), matched to Rb;
* the half unit sets I0 = 10.36 uA, for the trim step and span at tt (0.5 mV, 15 mV rows).
XR0_1  a     r0_1  vss rppd w=1u l=10u b=0
XR0_2  r0_1  r0_2  vss rppd w=1u l=10u b=0
XR0_3  r0_2  r0_3  vss rppd w=1u l=10u b=0
XR0_4  r0_3  r0_4  vss rppd w=1u l=10u b=0
XR0_5  r0_4  r0_5  vss rppd w=1u l=10u b=0
XR0_6  r0_5  r0_6  vss rppd w=1u l=10u b=0
XR0_7  r0_6  r0_7  vss rppd w=1u l=10u b=0
XR0_8  r0_7  r0_8  vss rppd w=1u l=10u b=0
XR0_9  r0_8  r0_9  vss rppd w=1u l=10u b=0
XR0_10 r0_9  r0_10 vss rppd w=1u l=10u b=0
XR0_11 r0_10 r0_11 vss rppd w=1u l=10u b=0
XR0_12 r0_11 r0_12 vss rppd w=1u l=10u b=0
XR0_13 r0_12 r0_13 vss rppd w=1u l=10u b=0
XR0_14 r0_13 r0_14 vss rppd w=1u l=10u b=0
XR0_15 r0_14 r0_15 vss rppd w=1u l=10u b=0
XR0_16 r0_15 vss   vss rppd w=1u l=10u b=0
XR0_17 r0_15 vss   vss rppd w=1u l=10u b=0
* Sum into the nref diode: I_C (MPG, 1:1 of MPE) and I_P (MPP, 8 fingers of the core pMOS unit,
* cascoded like M4).
XMPG  nref e    vdd  vdd sg13_lv_pmos w=4u l=1u ng=2
XMPP  pp   vpc  vdd  vdd sg13_lv_pmos w=16u l=1u ng=8
XMCPP nref vcp  pp   vdd sg13_lv_pmos w=4u l=1u ng=2
* MNR 4u/2u: long L for the DAC (1 uA units) and the TIA step sinks (~10 units, ~100 uA).
XMNR  nref nref vss  vss sg13_lv_nmos w=4u l=2u ng=2

* ---- start-up ---------------------------------------------------------------------------------
* Pull-up: four 0.15u/10u pMOS in series (~0.15 uA at tt, < 0.2 uA at fast), then RSU (one Rb
* unit) so that the pull-up current is readable as a voltage drop.
XMSP1 sp1  vss  vdd  vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMSP2 sp2  vss  sp1  vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMSP3 sp3  vss  sp2  vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMSP4 sp4  vss  sp3  vdd sg13_lv_pmos w=0.15u l=10u ng=1
XRSU  sp4  su   vss rppd w=1u l=10u b=0
* CKSU (~40 fF MIM): on a 10 ns ramp the pull-up alone lifts su too slowly (~0.3 us).
XCKSU vdd  su   cap_cmim w=5u l=5u
* MSN: senses the core (gate vn); strong against the pull-up, so su sits within 1 mV of vss.
XMSN  su   vn   vss  vss sg13_lv_nmos w=2u l=0.3u ng=1
* MSI: injector, pulls vpc low while su is high; off (Vgs ~0) once the core runs.
XMSI  vpc  su   vss  vss sg13_lv_nmos w=2u l=0.3u ng=1
* MSI2: pulls vcp low while su is high, so that the pMOS cascodes conduct from the first instant.
XMSI2 vcp  su   vss  vss sg13_lv_nmos w=1u l=0.3u ng=1

* Estimated wire loads of the block's own routing (not drawn yet; the block ~40 x 40 um west
* of the core, docs/design.md, section 10): Metal2/Metal3 at ~0.12 fF/um, to vss. Nets between
* two abutting devices of a stack (p4, p5, p9, pp, x8, x8b, qb, cb1, cb2, d1) and inside the
* resistor strings carry none; nbias, pbias and nref are counted in amp, where they leave.
* vpc: gates of the eight pMOS mirrors, across the pMOS array and back, ~80 um
cwpc vpc vss 9.6f
* vcp: the cascodes' gates, its diode and MSI2, ~60 um
cwcp vcp vss 7.2f
* vn: M1 and the four M2 gates, MC1's and MCP4's drains, CVN, MSN, ~40 um
cwvn vn vss 4.8f
* sb, d2: the four M2 units to Rb and to MC2, ~20 um each
cwsb sb vss 2.4f
cwd2 d2 vss 2.4f
* the cascode levels, ~20 um each
cwc1 vcas1 vss 2.4f
cwc2 vcas2 vss 2.4f
cwcn vcasn vss 2.4f
* the nref generator's loop and the start-up node, ~15 um each
cwd  d  vss 1.8f
cwa  a  vss 1.8f
cwe  e  vss 1.8f
cwsu su vss 1.8f
.ends cgm_bias
