* trim_dac: 6-bit binary current-steering trim at the TIA inputs.
* Ports: vdd vss itp itn b0 b1 b2 b3 b4 b5 nref
* Junction areas: the kit's sg13_lv_nmos/pmos compute as/ad/ps/pd from w and ng when left
* at 0 (every device here leaves them at 0 on purpose).
* Bit k steers 2^k unit currents Iu into itp when bk = 1, else into itn; the total 63 Iu is
* constant, so only the difference (2 code - 63) Iu moves the output. itp sinks from the dp
* side: a higher code raises outp - outn. Input-referred step = 2 Iu / gm_pair.
* Iu comes from nref (I0 = V0/R0, a reference that holds over temperature, design review
* F4), not from nbias: I0 is stepped down here so that the reach holds 15 mV where I0/gm_pair
* is smallest (fast, -20 C): span has priority. Every switch runs at one current density, so
* every bit's units sit at one Vds (design review R5). The step itself is out of reach with a
* trim current taken from I0 (docs/design.md, section 6.1: three attempts); this is the first
* attempt's array with those two changes, kept because the segmented array of attempt three,
* whose steps are better matched but whose scale is the same, made every transient of the
* stage 3.4 times slower (263 more devices a stage).
.subckt trim_dac vdd vss itp itn b0 b1 b2 b3 b4 b5 nref
* input mirror: one nref unit (4u/2u, 2 fingers) sinks I0 from a pMOS diode
xmi pd nref vss vss sg13_lv_nmos w=4u l=2u ng=2
* pMOS 1:1 mirror, 4 fingers of 2u/1u each side (long L: ratio holds with Vds)
xpd pd pd vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xpo ndac pd vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* DAC diode: 13 unit fingers (2u/2u) carry I0, so one finger carries Iu ~0.94 uA (a unit at
* Vds ~0.46 V carries ~12 % more than a diode finger)
xnd ndac ndac vss vss sg13_lv_nmos w=26u l=2u ng=13
* bit 0: 1 unit finger of 2u/2u; switch pair of 0.5u each (0.5u a unit: one current density)
xu0 s0 ndac vss vss sg13_lv_nmos w=2u l=2u ng=1
xsp0 itp b0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsn0 itn bb0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* complement of b0 (minimum inverter)
xin0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 1: 2 unit fingers of 2u/2u; switch pair of 1u each (0.5u a unit: one current density)
xu1 s1 ndac vss vss sg13_lv_nmos w=4u l=2u ng=2
xsp1 itp b1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsn1 itn bb1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
* complement of b1 (minimum inverter)
xin1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 2: 4 unit fingers of 2u/2u; switch pair of 2u each (0.5u a unit: one current density)
xu2 s2 ndac vss vss sg13_lv_nmos w=8u l=2u ng=4
xsp2 itp b2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsn2 itn bb2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1
* complement of b2 (minimum inverter)
xin2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 3: 8 unit fingers of 2u/2u; switch pair of 4u each (0.5u a unit: one current density)
xu3 s3 ndac vss vss sg13_lv_nmos w=16u l=2u ng=8
xsp3 itp b3 s3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsn3 itn bb3 s3 vss sg13_lv_nmos w=4u l=0.13u ng=2
* complement of b3 (minimum inverter)
xin3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 4: 16 unit fingers of 2u/2u; switch pair of 8u each (0.5u a unit: one current density)
xu4 s4 ndac vss vss sg13_lv_nmos w=32u l=2u ng=16
xsp4 itp b4 s4 vss sg13_lv_nmos w=8u l=0.13u ng=4
xsn4 itn bb4 s4 vss sg13_lv_nmos w=8u l=0.13u ng=4
* complement of b4 (minimum inverter)
xin4 bb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip4 bb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* bit 5: 32 unit fingers of 2u/2u; switch pair of 16u each (0.5u a unit: one current density)
xu5 s5 ndac vss vss sg13_lv_nmos w=64u l=2u ng=32
xsp5 itp b5 s5 vss sg13_lv_nmos w=16u l=0.13u ng=8
xsn5 itn bb5 s5 vss sg13_lv_nmos w=16u l=0.13u ng=8
* complement of b5 (minimum inverter)
xin5 bb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip5 bb5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Estimated wire loads of the block's own routing (not drawn yet; ~30 x 40 um south of the
* core, docs/design.md, section 10): Metal2 at ~0.12 fF/um, to vss. itp, itn and b0..b5 are
* counted in amp, where they leave the block.
* ndac: the gates of the diode's 13 and the units' 63 fingers across the array, ~60 um
cwnd ndac vss 7.2f
* pd: the input mirror's diode to its copy, ~10 um
cwpd pd vss 1.2f
* s0..s5: each bit's units to its switch pair, ~10 um; bb0..bb5: inverter to switch, ~10 um
cws0 s0 vss 1.2f
cws1 s1 vss 1.2f
cws2 s2 vss 1.2f
cws3 s3 vss 1.2f
cws4 s4 vss 1.2f
cws5 s5 vss 1.2f
cwi0 bb0 vss 1.2f
cwi1 bb1 vss 1.2f
cwi2 bb2 vss 1.2f
cwi3 bb3 vss 1.2f
cwi4 bb4 vss 1.2f
cwi5 bb5 vss 1.2f
.ends trim_dac
