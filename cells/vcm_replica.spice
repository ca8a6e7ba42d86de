* vcm_replica: the input common mode that a stage's pair wants, as a replica of one pair unit
* on one tail unit whose drain is held at X0 (below). Its output vcm is the target of every
* stage's output common-mode loop (cells/cmfb.spice) and the bias of the first stage's inputs,
* so that every pair's tail sits at Vds = X0 (design review R2, R3).
* Ports: vdd vss vcm fbr nbias pbias nref
*   fbr: the replica pair unit's gate, the end of its loop; the level above straps it to vcm,
*        so that a loop bench can break the loop there
* vcm = X0 + Vgs(pair unit at a tail unit's current, source at X0, drain near the TIA's Vgs):
*   the same device, current, source and drain voltages as each unit of a real pair whose
*   input sits at vcm, so the copy holds at every corner (the first cut's plain sink read the
*   pair's current at another Vds). X0 = (3/7) I0 4 Rb + Iref Rb, ~0.2 V at tt: the tail's Vds
*   must be at least its Vdsat + 50 mV at fast 85 C (0.17 + 0.05) and at most what leaves the
*   TIA load 50 mV at slow 85 C (1.08 - Vgs_pair 0.51 - 0.1 swing - Vdsat_load 0.20 - 0.05 = 0.22), so
*   X0 must not be lower at fast than at slow: Iref Rb rises from slow to fast (0.105 to 0.114 V
*   at 85 C), I0 R0 does not (docs/design.md, section 3).
* A two-stage amplifier (pMOS input pair at X0, then an nMOS common source) drives vcm until the
* tail unit's drain xs equals X0; the pair unit follows as a source follower inside that loop.
* Junction areas: the kit's sg13_lv_* compute as/ad/ps/pd from w and ng (left at 0 here).
.subckt vcm_replica vdd vss vcm fbr nbias pbias nref
* ---- X0 = (3/7) I0 x 4 Rb + Iref Rb ---------------------------------------------------------
* Two currents into 8 of Rb's rppd unit in series (4 Rb): 3/7 of I0 (flat over temperature)
* and Iref/16 (Iref Rb across the string: the core's level, which rises from slow to fast),
* so that X0 leaves the tail Vdsat + 50 mV at fast 85 C and the TIA load 50 mV at slow 85 C
* (docs/design.md, section 3: ~0.21 V at slow 85 C, ~0.22 V at fast 85 C)
* 3/7 I0: one nref unit (4u/2u, the reference's own diode size) carries I0; a 7:3 pMOS mirror
* at L 2u returns 3/7 of it
xni  pi nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xpi  pi pi   vdd vdd sg13_lv_pmos w=14u l=2u ng=7
xpo  x0 pi   vdd vdd sg13_lv_pmos w=6u l=2u ng=3
* Iref/16: two fingers of the pbias unit (32 fingers at Iref)
xpr  x0 pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* the 8 units in series
xr1  x0  rx1 vss rppd w=1u l=10u b=0
xr2  rx1 rx2 vss rppd w=1u l=10u b=0
xr3  rx2 rx3 vss rppd w=1u l=10u b=0
xr4  rx3 rx4 vss rppd w=1u l=10u b=0
xr5  rx4 rx5 vss rppd w=1u l=10u b=0
xr6  rx5 rx6 vss rppd w=1u l=10u b=0
xr7  rx6 rx7 vss rppd w=1u l=10u b=0
xr8  rx7 vss vss rppd w=1u l=10u b=0
* ---- the replica pair unit on its tail unit ----------------------------------------------
* tail unit: one nbias unit (64u/1u, 32 fingers), one tenth of the pair's tail
xmt  xs  nbias vss vss sg13_lv_nmos w=64u l=1u ng=32
* pair unit: the reference's gm unit (8u/0.3u, 4 fingers), a fifth of a pair half
xmr  md  fbr   xs  vss sg13_lv_nmos w=8u l=0.3u ng=4
* its drain held near the TIA's Vgs: two pbias units (2 Iref) feed md, the pair unit takes one,
* a TIA-type diode (2 fingers of 2u/0.15u, the TIA device's finger at about its density)
* takes the rest
xpm  md  pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=64
xnm  md  md    vss vss sg13_lv_nmos w=4u l=0.15u ng=2
* ---- amplifier: xs -> X0 ----------------------------------------------------------------
* first stage: pMOS pair at X0 (8u/0.5u, weak inversion), tail of 4 pbias fingers (Iref/8);
* nMOS mirror, its diode on the xs side, so that xs below X0 pulls o1 down and vcm up
xot  ot  pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xia  o1  x0    ot  vdd sg13_lv_pmos w=8u l=0.5u ng=4
xib  od  xs    ot  vdd sg13_lv_pmos w=8u l=0.5u ng=4
xnd  od  od    vss vss sg13_lv_nmos w=4u l=1u ng=2
xno  o1  od    vss vss sg13_lv_nmos w=4u l=1u ng=2
* second stage: nMOS common source with a load of 8 pbias fingers (Iref/4 ~17 uA)
xn2  vcm o1    vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xp2  vcm pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8
* Miller compensation: MIM 20u x 20u (~0.6 pF) with one rppd unit (~2.6 kOhm, ~1/gm of xn2)
* in series; crossover ~gm1/Cc ~25 MHz, well below the output pole
xrz  vcm cz    vss rppd w=1u l=10u b=0
xcc  cz  o1    cap_cmim w=20u l=20u
* vcm is a DC bias: a small MIM to vss keeps it quiet
xcd  vcm vss   cap_cmim w=10u l=10u
* Estimated wire loads of the block's own routing (not drawn yet; ~30 x 30 um east of the
* core, docs/design.md, section 10): ~0.12 fF/um, to vss; the string's inner nodes and cz abut.
* x0 and xs: the string, mirrors and the amplifier's gates, ~25 and ~20 um
cwx0 x0 vss 3f
cwxs xs vss 2.4f
* md, o1 (the Miller node), od, ot, pi: ~15, ~15, ~10, ~10, ~10 um
cwmd md vss 1.8f
cwo1 o1 vss 1.8f
cwod od vss 1.2f
cwot ot vss 1.2f
cwpi pi vss 1.2f
.ends vcm_replica
