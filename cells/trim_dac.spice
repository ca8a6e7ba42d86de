* trim_dac: 6-bit binary current-steering trim at the TIA inputs (attempt two).
* Ports: vdd vss itp itn b0 b1 b2 b3 b4 b5 nref
* Junction areas: the kit's sg13_lv_nmos/pmos compute as/ad/ps/pd from w and ng when left
* at 0 (every device here leaves them at 0 on purpose).
* Bit k steers 2^k unit currents Iu into itp when bk = 1, else into itn; the total 63 Iu is
* constant, so only the difference (2 code - 63) Iu moves the output. itp sinks from the
* dp side: a higher code raises outp - outn. Input-referred step = 2 Iu / gm_pair.
*
* Units: every unit is a copy of the nref diode (cgm_bias's MNR, two 2u/2u fingers at I0),
* made of the same 2u/2u finger with its gate on nref itself: no mirror of the DAC's own lies
* between I0 and Iu (the first attempt's three mirrors set ~3.5 % of LSB sigma and, through
* their drain voltages, most of the LSB's corner shift). A unit is nine levels in series of
* two parallel fingers (4u/2u, ng=2): ~I0/9.7, ~1.07 uA at tt. The series count, not another
* L, sets the ratio: one 2u/8u device moved 0.14 to 0.18 of I0 over the nine points (its Vt
* is not MNR's), a string of 2u/2u fingers held within +-2 % (scratch, kit models).
* The LSB is set for span at the fast corner, -20 C, where I0/gm_pair is smallest.
* Cascode: each switch pair is the unit's cascode. A switch that is on has its gate at vcas,
* not vdd, and runs in saturation at one current density in every bit (one 1u/1u finger a
* unit), so every unit's drain sits at vcas - Vgs(switch) whatever the TIA input (0.35 to
* 0.65 V) and whatever the bit. vcas = Vgs(replica switch at that density) + I_b R, with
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
* ---- bits ---------------------------------------------------------------------------------
* each bit: the units, its switch pair, a minimum inverter for the complement, and two
* inverters that swing the switch gates between 0 and vcas (pMOS source and well on vcas)
* bit 0: 1 unit: nine levels of 4u/2u (2 nref fingers each); switch pair 1 finger of 1u/1u a side
xu0_1 u0_1 nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xu0_2 u0_2 nref u0_1 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_3 u0_3 nref u0_2 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_4 u0_4 nref u0_3 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_5 u0_5 nref u0_4 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_6 u0_6 nref u0_5 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_7 u0_7 nref u0_6 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_8 u0_8 nref u0_7 vss sg13_lv_nmos w=4u l=2u ng=2
xu0_9 s0 nref u0_8 vss sg13_lv_nmos w=4u l=2u ng=2
xsp0 itp gp0 s0 vss sg13_lv_nmos w=1u l=1u ng=1
xsn0 itn gn0 s0 vss sg13_lv_nmos w=1u l=1u ng=1
xin0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgpn0 gp0 bb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgpp0 gp0 bb0 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xgnn0 gn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnp0 gn0 b0 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* bit 1: 2 units: nine levels of 8u/2u (4 nref fingers each); switch pair 2 fingers of 1u/1u a side
xu1_1 u1_1 nref vss vss sg13_lv_nmos w=8u l=2u ng=4
xu1_2 u1_2 nref u1_1 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_3 u1_3 nref u1_2 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_4 u1_4 nref u1_3 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_5 u1_5 nref u1_4 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_6 u1_6 nref u1_5 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_7 u1_7 nref u1_6 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_8 u1_8 nref u1_7 vss sg13_lv_nmos w=8u l=2u ng=4
xu1_9 s1 nref u1_8 vss sg13_lv_nmos w=8u l=2u ng=4
xsp1 itp gp1 s1 vss sg13_lv_nmos w=2u l=1u ng=2
xsn1 itn gn1 s1 vss sg13_lv_nmos w=2u l=1u ng=2
xin1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgpn1 gp1 bb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgpp1 gp1 bb1 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xgnn1 gn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnp1 gn1 b1 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* bit 2: 4 units: nine levels of 16u/2u (8 nref fingers each); switch pair 4 fingers of 1u/1u a side
xu2_1 u2_1 nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xu2_2 u2_2 nref u2_1 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_3 u2_3 nref u2_2 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_4 u2_4 nref u2_3 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_5 u2_5 nref u2_4 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_6 u2_6 nref u2_5 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_7 u2_7 nref u2_6 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_8 u2_8 nref u2_7 vss sg13_lv_nmos w=16u l=2u ng=8
xu2_9 s2 nref u2_8 vss sg13_lv_nmos w=16u l=2u ng=8
xsp2 itp gp2 s2 vss sg13_lv_nmos w=4u l=1u ng=4
xsn2 itn gn2 s2 vss sg13_lv_nmos w=4u l=1u ng=4
xin2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgpn2 gp2 bb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgpp2 gp2 bb2 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xgnn2 gn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnp2 gn2 b2 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* bit 3: 8 units: nine levels of 32u/2u (16 nref fingers each); switch pair 8 fingers of 1u/1u a side
xu3_1 u3_1 nref vss vss sg13_lv_nmos w=32u l=2u ng=16
xu3_2 u3_2 nref u3_1 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_3 u3_3 nref u3_2 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_4 u3_4 nref u3_3 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_5 u3_5 nref u3_4 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_6 u3_6 nref u3_5 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_7 u3_7 nref u3_6 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_8 u3_8 nref u3_7 vss sg13_lv_nmos w=32u l=2u ng=16
xu3_9 s3 nref u3_8 vss sg13_lv_nmos w=32u l=2u ng=16
xsp3 itp gp3 s3 vss sg13_lv_nmos w=8u l=1u ng=8
xsn3 itn gn3 s3 vss sg13_lv_nmos w=8u l=1u ng=8
xin3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgpn3 gp3 bb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgpp3 gp3 bb3 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xgnn3 gn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnp3 gn3 b3 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* bit 4: 16 units: nine levels of 64u/2u (32 nref fingers each); switch pair 16 fingers of 1u/1u a side
xu4_1 u4_1 nref vss vss sg13_lv_nmos w=64u l=2u ng=32
xu4_2 u4_2 nref u4_1 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_3 u4_3 nref u4_2 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_4 u4_4 nref u4_3 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_5 u4_5 nref u4_4 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_6 u4_6 nref u4_5 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_7 u4_7 nref u4_6 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_8 u4_8 nref u4_7 vss sg13_lv_nmos w=64u l=2u ng=32
xu4_9 s4 nref u4_8 vss sg13_lv_nmos w=64u l=2u ng=32
xsp4 itp gp4 s4 vss sg13_lv_nmos w=16u l=1u ng=16
xsn4 itn gn4 s4 vss sg13_lv_nmos w=16u l=1u ng=16
xin4 bb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip4 bb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgpn4 gp4 bb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgpp4 gp4 bb4 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xgnn4 gn4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnp4 gn4 b4 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
* bit 5: 32 units: nine levels of 128u/2u (64 nref fingers each); switch pair 32 fingers of 1u/1u a side
xu5_1 u5_1 nref vss vss sg13_lv_nmos w=128u l=2u ng=64
xu5_2 u5_2 nref u5_1 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_3 u5_3 nref u5_2 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_4 u5_4 nref u5_3 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_5 u5_5 nref u5_4 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_6 u5_6 nref u5_5 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_7 u5_7 nref u5_6 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_8 u5_8 nref u5_7 vss sg13_lv_nmos w=128u l=2u ng=64
xu5_9 s5 nref u5_8 vss sg13_lv_nmos w=128u l=2u ng=64
xsp5 itp gp5 s5 vss sg13_lv_nmos w=32u l=1u ng=32
xsn5 itn gn5 s5 vss sg13_lv_nmos w=32u l=1u ng=32
xin5 bb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip5 bb5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgpn5 gp5 bb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgpp5 gp5 bb5 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
xgnn5 gn5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgnp5 gn5 b5 vcas vcas sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_dac
