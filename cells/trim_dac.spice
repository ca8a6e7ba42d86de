* trim_dac: 6-bit current-steering trim at the TIA inputs, segmented 4 + 2 (attempt three).
* Ports: vdd vss itp itn b0 b1 b2 b3 b4 b5 nref
* Junction areas: the kit's sg13_lv_nmos/pmos compute as/ad/ps/pd from w and ng when left
* at 0 (every device here leaves them at 0 on purpose).
* Code c = b5..b0 puts c unit currents Iu into itp and 63 - c into itn; the total 63 Iu is
* constant, so only the difference (2 c - 63) Iu moves the output. itp sinks from the dp
* side: a higher code raises outp - outn. Input-referred step = 2 Iu / gm_pair.
*
* Segmentation: b1 and b0 steer 2 and 1 units (binary); b5..b2 (N = 0..15) steer fifteen
* equal segments of 4 units, segment j to itp when N > j (thermometer). A code step then
* moves at most 4 units against 3 (sigma ~2.6 sigma_u), where the binary array moved 32
* against 31 at mid code (sigma ~7.9 sigma_u): with binary units of this size the ten seeds
* at slow, -20 C stepped 1.010 to 1.076 LSB (signoff sim dac, schematic, attempt two). Steps
* stay monotonic by construction. The SAR's binary search is unchanged.
*
* Units: every unit is a copy of the nref diode (cgm_bias's MNR, two 2u/2u fingers at I0),
* made of the same 2u/2u finger with its gate on nref itself: no mirror of the DAC's own lies
* between I0 and Iu. A unit is nine levels in series of two parallel fingers (4u/2u, ng=2):
* ~I0/9.7, ~1.07 uA at tt; 72 um^2 of gate a unit. The series count, not another L, sets the
* ratio: one 2u/8u device moved 0.14 to 0.18 of I0 over the nine points (its Vt is not
* MNR's), a string of 2u/2u fingers held within +-2 % (scratch, kit models). The LSB is set
* for span at the fast corner, -20 C, where I0/gm_pair is smallest.
* Cascode: each switch pair is its cell's cascode. A switch that is on has its gate at vcas,
* not vdd, and runs in saturation at one current density in every cell (one 1u/1u finger a
* unit), so every unit's drain sits at vcas - Vgs(switch) whatever the TIA input (0.35 to
* 0.65 V) and whatever the cell. vcas = Vgs(replica switch at that density) + I_b R, with
* R = 9 of Rb's rppd unit and I_b ~I0, so the units' Vds is ~V0 x 9/16 ~0.25 V: above the
* units' saturation knee (~0.2 V, the inversion level of MNR), below 0.35 - Vdsat(switch).
* Off switches have their gate at 0 V, 0.25 V below their source.
.subckt trim_dac vdd vss itp itn b0 b1 b2 b3 b4 b5 nref
* ---- cascode bias -------------------------------------------------------------------------
* xmi copies I0 (accuracy not needed: I_b only sets the units' Vds through 9 rppd units)
xmi pi nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xpd pi pi vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xpo vcas pi vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* replica switch: 10 fingers of 1u/1u at I_b ~10 Iu, the density of the switches
xsr vcas vcas vr vss sg13_lv_nmos w=10u l=1u ng=10
* R: 9 of Rb's rppd units (~23 kOhm), I_b R ~0.25 V
xr1 vr r1 vss rppd w=1u l=10u b=0
xr2 r1 r2 vss rppd w=1u l=10u b=0
xr3 r2 r3 vss rppd w=1u l=10u b=0
xr4 r3 r4 vss rppd w=1u l=10u b=0
xr5 r4 r5 vss rppd w=1u l=10u b=0
xr6 r5 r6 vss rppd w=1u l=10u b=0
xr7 r6 r7 vss rppd w=1u l=10u b=0
xr8 r7 r8 vss rppd w=1u l=10u b=0
xr9 r8 vss vss rppd w=1u l=10u b=0
* ~0.6 pF MIM holds vcas while the switches' gates are charged from it
xcc vcas vss cap_cmim w=20u l=20u
* ---- cells --------------------------------------------------------------------------------
* each cell: its units (separate instances for each cell: each its own mismatch draw), its
* switch pair, and two inverters that swing the switch gates between 0 and vcas (pMOS source
* and well on vcas). Logic: minimum static CMOS at vdd.
* bit 0: 1 unit, switch pair 1 finger of 1u/1u a side
xu0_1 u0_1 nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xu0_2 u0_2 nref u0_1 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_3 u0_3 nref u0_2 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_4 u0_4 nref u0_3 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_5 u0_5 nref u0_4 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_6 u0_6 nref u0_5 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_7 u0_7 nref u0_6 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_8 u0_8 nref u0_7 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_9 s0 nref u0_8 vss sg13_lv_nmos w=4u l=2u ng=2
xi0n bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi0p bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb0sp itp gb0p s0 vss sg13_lv_nmos w=1u l=1u ng=1
xb0sn itn gb0n s0 vss sg13_lv_nmos w=1u l=1u ng=1
xb0gpn gb0p bb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb0gpp gb0p bb0 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xb0gnn gb0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb0gnp gb0n b0 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* bit 1: 2 units, switch pair 2 fingers of 1u/1u a side
xu1_1 u1_1 nref vss vss sg13_lv_nmos w=8u l=2u ng=4
xu1_2 u1_2 nref u1_1 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_3 u1_3 nref u1_2 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_4 u1_4 nref u1_3 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_5 u1_5 nref u1_4 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_6 u1_6 nref u1_5 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_7 u1_7 nref u1_6 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_8 u1_8 nref u1_7 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_9 s1 nref u1_8 vss sg13_lv_nmos w=8u l=2u ng=4
xi1n bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1p bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb1sp itp gb1p s1 vss sg13_lv_nmos w=2u l=1u ng=2
xb1sn itn gb1n s1 vss sg13_lv_nmos w=2u l=1u ng=2
xb1gpn gb1p bb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb1gpp gb1p bb1 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xb1gnn gb1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb1gnp gb1n b1 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* decoder: U1 = b5|b4, U2 = b5, U3 = b5&b4 and L1 = b3|b2, L2 = b3, L3 = b3&b2 (true, vdd levels)
xdu1na u1b b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdu1nb u1b b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdu1pa du1m b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdu1pb u1b b4 du1m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdu1in hu1 u1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdu1ip hu1 u1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdu3na u3b b5 du3m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdu3nb du3m b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdu3pa u3b b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdu3pb u3b b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdu3in hu3 u3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdu3ip hu3 u3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl1na l1b b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl1nb l1b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl1pa dl1m b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl1pb l1b b2 dl1m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl1in hl1 l1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl1ip hl1 l1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl3na l3b b3 dl3m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl3nb dl3m b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl3pa l3b b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl3pb l3b b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdl3in hl3 l3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdl3ip hl3 l3b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* segment 0: 4 units to itp when b5..b2 > 0: t0 = U1 | L1
xg0na tb0 hu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg0nb tb0 hl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg0pa g0m hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg0pb tb0 hl1 g0m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh0n t0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh0p t0 tb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq0_1 q0_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq0_2 q0_2 nref q0_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_3 q0_3 nref q0_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_4 q0_4 nref q0_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_5 q0_5 nref q0_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_6 q0_6 nref q0_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_7 q0_7 nref q0_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_8 q0_8 nref q0_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq0_9 sq0 nref q0_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq0sp itp gq0p sq0 vss sg13_lv_nmos w=4u l=1u ng=4
xq0sn itn gq0n sq0 vss sg13_lv_nmos w=4u l=1u ng=4
xq0gpn gq0p tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq0gpp gq0p tb0 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq0gnn gq0n t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq0gnp gq0n t0 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 1: 4 units to itp when b5..b2 > 1: t1 = U1 | L2
xg1na tb1 hu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg1nb tb1 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg1pa g1m hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg1pb tb1 b3 g1m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh1n t1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh1p t1 tb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq1_1 q1_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq1_2 q1_2 nref q1_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_3 q1_3 nref q1_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_4 q1_4 nref q1_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_5 q1_5 nref q1_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_6 q1_6 nref q1_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_7 q1_7 nref q1_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_8 q1_8 nref q1_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq1_9 sq1 nref q1_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq1sp itp gq1p sq1 vss sg13_lv_nmos w=4u l=1u ng=4
xq1sn itn gq1n sq1 vss sg13_lv_nmos w=4u l=1u ng=4
xq1gpn gq1p tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq1gpp gq1p tb1 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq1gnn gq1n t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq1gnp gq1n t1 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 2: 4 units to itp when b5..b2 > 2: t2 = U1 | L3
xg2na tb2 hu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg2nb tb2 hl3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg2pa g2m hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg2pb tb2 hl3 g2m vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh2n t2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh2p t2 tb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq2_1 q2_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq2_2 q2_2 nref q2_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_3 q2_3 nref q2_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_4 q2_4 nref q2_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_5 q2_5 nref q2_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_6 q2_6 nref q2_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_7 q2_7 nref q2_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_8 q2_8 nref q2_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq2_9 sq2 nref q2_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq2sp itp gq2p sq2 vss sg13_lv_nmos w=4u l=1u ng=4
xq2sn itn gq2n sq2 vss sg13_lv_nmos w=4u l=1u ng=4
xq2gpn gq2p tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq2gpp gq2p tb2 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq2gnn gq2n t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq2gnp gq2n t2 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 3: 4 units to itp when b5..b2 > 3: t3 = U1
xg3n tb3 hu1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg3p tb3 hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh3n t3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh3p t3 tb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq3_1 q3_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq3_2 q3_2 nref q3_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_3 q3_3 nref q3_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_4 q3_4 nref q3_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_5 q3_5 nref q3_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_6 q3_6 nref q3_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_7 q3_7 nref q3_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_8 q3_8 nref q3_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq3_9 sq3 nref q3_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq3sp itp gq3p sq3 vss sg13_lv_nmos w=4u l=1u ng=4
xq3sn itn gq3n sq3 vss sg13_lv_nmos w=4u l=1u ng=4
xq3gpn gq3p tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq3gpp gq3p tb3 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq3gnn gq3n t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq3gnp gq3n t3 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 4: 4 units to itp when b5..b2 > 4: t4 = U2 | U1 & L1
xg4na tb4 hu1 g4m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg4nb g4m hl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg4nc tb4 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg4pa g4q hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg4pb g4q hl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg4pc tb4 b5 g4q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh4n t4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh4p t4 tb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4_1 q4_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq4_2 q4_2 nref q4_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_3 q4_3 nref q4_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_4 q4_4 nref q4_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_5 q4_5 nref q4_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_6 q4_6 nref q4_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_7 q4_7 nref q4_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_8 q4_8 nref q4_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq4_9 sq4 nref q4_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq4sp itp gq4p sq4 vss sg13_lv_nmos w=4u l=1u ng=4
xq4sn itn gq4n sq4 vss sg13_lv_nmos w=4u l=1u ng=4
xq4gpn gq4p tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq4gpp gq4p tb4 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq4gnn gq4n t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq4gnp gq4n t4 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 5: 4 units to itp when b5..b2 > 5: t5 = U2 | U1 & L2
xg5na tb5 hu1 g5m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg5nb g5m b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg5nc tb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg5pa g5q hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg5pb g5q b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg5pc tb5 b5 g5q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh5n t5 tb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh5p t5 tb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq5_1 q5_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq5_2 q5_2 nref q5_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_3 q5_3 nref q5_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_4 q5_4 nref q5_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_5 q5_5 nref q5_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_6 q5_6 nref q5_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_7 q5_7 nref q5_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_8 q5_8 nref q5_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq5_9 sq5 nref q5_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq5sp itp gq5p sq5 vss sg13_lv_nmos w=4u l=1u ng=4
xq5sn itn gq5n sq5 vss sg13_lv_nmos w=4u l=1u ng=4
xq5gpn gq5p tb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq5gpp gq5p tb5 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq5gnn gq5n t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq5gnp gq5n t5 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 6: 4 units to itp when b5..b2 > 6: t6 = U2 | U1 & L3
xg6na tb6 hu1 g6m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg6nb g6m hl3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg6nc tb6 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg6pa g6q hu1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg6pb g6q hl3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg6pc tb6 b5 g6q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh6n t6 tb6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh6p t6 tb6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq6_1 q6_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq6_2 q6_2 nref q6_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_3 q6_3 nref q6_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_4 q6_4 nref q6_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_5 q6_5 nref q6_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_6 q6_6 nref q6_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_7 q6_7 nref q6_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_8 q6_8 nref q6_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq6_9 sq6 nref q6_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq6sp itp gq6p sq6 vss sg13_lv_nmos w=4u l=1u ng=4
xq6sn itn gq6n sq6 vss sg13_lv_nmos w=4u l=1u ng=4
xq6gpn gq6p tb6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq6gpp gq6p tb6 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq6gnn gq6n t6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq6gnp gq6n t6 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 7: 4 units to itp when b5..b2 > 7: t7 = U2
xg7n tb7 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg7p tb7 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh7n t7 tb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh7p t7 tb7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq7_1 q7_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq7_2 q7_2 nref q7_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_3 q7_3 nref q7_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_4 q7_4 nref q7_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_5 q7_5 nref q7_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_6 q7_6 nref q7_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_7 q7_7 nref q7_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_8 q7_8 nref q7_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq7_9 sq7 nref q7_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq7sp itp gq7p sq7 vss sg13_lv_nmos w=4u l=1u ng=4
xq7sn itn gq7n sq7 vss sg13_lv_nmos w=4u l=1u ng=4
xq7gpn gq7p tb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq7gpp gq7p tb7 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq7gnn gq7n t7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq7gnp gq7n t7 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 8: 4 units to itp when b5..b2 > 8: t8 = U3 | U2 & L1
xg8na tb8 b5 g8m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg8nb g8m hl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg8nc tb8 hu3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg8pa g8q b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg8pb g8q hl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg8pc tb8 hu3 g8q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh8n t8 tb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh8p t8 tb8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq8_1 q8_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq8_2 q8_2 nref q8_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_3 q8_3 nref q8_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_4 q8_4 nref q8_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_5 q8_5 nref q8_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_6 q8_6 nref q8_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_7 q8_7 nref q8_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_8 q8_8 nref q8_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq8_9 sq8 nref q8_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq8sp itp gq8p sq8 vss sg13_lv_nmos w=4u l=1u ng=4
xq8sn itn gq8n sq8 vss sg13_lv_nmos w=4u l=1u ng=4
xq8gpn gq8p tb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq8gpp gq8p tb8 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq8gnn gq8n t8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq8gnp gq8n t8 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 9: 4 units to itp when b5..b2 > 9: t9 = U3 | U2 & L2
xg9na tb9 b5 g9m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg9nb g9m b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg9nc tb9 hu3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg9pa g9q b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg9pb g9q b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg9pc tb9 hu3 g9q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh9n t9 tb9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh9p t9 tb9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq9_1 q9_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq9_2 q9_2 nref q9_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_3 q9_3 nref q9_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_4 q9_4 nref q9_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_5 q9_5 nref q9_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_6 q9_6 nref q9_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_7 q9_7 nref q9_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_8 q9_8 nref q9_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq9_9 sq9 nref q9_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq9sp itp gq9p sq9 vss sg13_lv_nmos w=4u l=1u ng=4
xq9sn itn gq9n sq9 vss sg13_lv_nmos w=4u l=1u ng=4
xq9gpn gq9p tb9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq9gpp gq9p tb9 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq9gnn gq9n t9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq9gnp gq9n t9 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 10: 4 units to itp when b5..b2 > 10: t10 = U3 | U2 & L3
xg10na tb10 b5 g10m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg10nb g10m hl3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg10nc tb10 hu3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg10pa g10q b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg10pb g10q hl3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg10pc tb10 hu3 g10q vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh10n t10 tb10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh10p t10 tb10 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq10_1 q10_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq10_2 q10_2 nref q10_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_3 q10_3 nref q10_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_4 q10_4 nref q10_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_5 q10_5 nref q10_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_6 q10_6 nref q10_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_7 q10_7 nref q10_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_8 q10_8 nref q10_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq10_9 sq10 nref q10_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq10sp itp gq10p sq10 vss sg13_lv_nmos w=4u l=1u ng=4
xq10sn itn gq10n sq10 vss sg13_lv_nmos w=4u l=1u ng=4
xq10gpn gq10p tb10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq10gpp gq10p tb10 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq10gnn gq10n t10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq10gnp gq10n t10 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 11: 4 units to itp when b5..b2 > 11: t11 = U3
xg11n tb11 hu3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg11p tb11 hu3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh11n t11 tb11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh11p t11 tb11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq11_1 q11_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq11_2 q11_2 nref q11_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_3 q11_3 nref q11_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_4 q11_4 nref q11_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_5 q11_5 nref q11_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_6 q11_6 nref q11_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_7 q11_7 nref q11_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_8 q11_8 nref q11_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq11_9 sq11 nref q11_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq11sp itp gq11p sq11 vss sg13_lv_nmos w=4u l=1u ng=4
xq11sn itn gq11n sq11 vss sg13_lv_nmos w=4u l=1u ng=4
xq11gpn gq11p tb11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq11gpp gq11p tb11 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq11gnn gq11n t11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq11gnp gq11n t11 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 12: 4 units to itp when b5..b2 > 12: t12 = U3 & L1
xg12na tb12 hu3 g12m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg12nb g12m hl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg12pa tb12 hu3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg12pb tb12 hl1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh12n t12 tb12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh12p t12 tb12 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq12_1 q12_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq12_2 q12_2 nref q12_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_3 q12_3 nref q12_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_4 q12_4 nref q12_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_5 q12_5 nref q12_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_6 q12_6 nref q12_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_7 q12_7 nref q12_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_8 q12_8 nref q12_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq12_9 sq12 nref q12_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq12sp itp gq12p sq12 vss sg13_lv_nmos w=4u l=1u ng=4
xq12sn itn gq12n sq12 vss sg13_lv_nmos w=4u l=1u ng=4
xq12gpn gq12p tb12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq12gpp gq12p tb12 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq12gnn gq12n t12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq12gnp gq12n t12 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 13: 4 units to itp when b5..b2 > 13: t13 = U3 & L2
xg13na tb13 hu3 g13m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg13nb g13m b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg13pa tb13 hu3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg13pb tb13 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh13n t13 tb13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh13p t13 tb13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq13_1 q13_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq13_2 q13_2 nref q13_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_3 q13_3 nref q13_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_4 q13_4 nref q13_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_5 q13_5 nref q13_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_6 q13_6 nref q13_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_7 q13_7 nref q13_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_8 q13_8 nref q13_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq13_9 sq13 nref q13_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq13sp itp gq13p sq13 vss sg13_lv_nmos w=4u l=1u ng=4
xq13sn itn gq13n sq13 vss sg13_lv_nmos w=4u l=1u ng=4
xq13gpn gq13p tb13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq13gpp gq13p tb13 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq13gnn gq13n t13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq13gnp gq13n t13 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* segment 14: 4 units to itp when b5..b2 > 14: t14 = U3 & L3
xg14na tb14 hu3 g14m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg14nb g14m hl3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg14pa tb14 hu3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg14pb tb14 hl3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xh14n t14 tb14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xh14p t14 tb14 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq14_1 q14_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xq14_2 q14_2 nref q14_1 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_3 q14_3 nref q14_2 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_4 q14_4 nref q14_3 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_5 q14_5 nref q14_4 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_6 q14_6 nref q14_5 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_7 q14_7 nref q14_6 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_8 q14_8 nref q14_7 vss sg13_lv_nmos w=16u l=2u ng=8
xq14_9 sq14 nref q14_8 vss sg13_lv_nmos w=16u l=2u ng=8
xq14sp itp gq14p sq14 vss sg13_lv_nmos w=4u l=1u ng=4
xq14sn itn gq14n sq14 vss sg13_lv_nmos w=4u l=1u ng=4
xq14gpn gq14p tb14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq14gpp gq14p tb14 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xq14gnn gq14n t14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq14gnp gq14n t14 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_dac
