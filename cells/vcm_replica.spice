* vcm_replica: the input common mode that a stage's pair wants, as a replica of four pair units
* on four tail units whose drain is held at X0 (below). Its output vcm is the target of every
* stage's output common-mode loop (cells/cmfb.spice) and the bias of the first stage's inputs,
* so that every pair's tail sits at Vds = X0 (design review R2, R3).
* Ports: vdd vss vcm fbr nbias pbias nref
*   fbr: the replica pair units' gate, the end of its loop; the level above straps it to vcm,
*        so that a loop bench can break the loop there
* vcm = X0 + Vgs(pair units at tail units' current, source at X0, drain near the TIA's Vgs):
*   the same device, current, source and drain voltages as each unit of a real pair whose
*   input sits at vcm, so the copy holds at every corner (the first cut's plain sink read the
*   pair's current at another Vds). X0 = 1.02 (3/7 I0 + Iref/16) x 8 rppd units, ~0.2 V at
*   tt: the tail's Vds must be at least its Vdsat + 50 mV at fast 85 C (0.17 + 0.05) and at
*   most what leaves the TIA load 50 mV at slow 85 C (1.08 - Vgs_pair 0.51 - 0.1 swing -
*   Vdsat_load 0.20 - 0.05 = 0.22), so X0 must not be lower at fast than at slow: Iref Rb
*   rises from slow to fast (0.105 to 0.114 V at 85 C), I0 R0 does not (docs/design.md,
*   section 3).
* A two-stage amplifier (pMOS input pair at X0, then an nMOS common source) drives vcm until the
* tail unit's drain xs equals X0; the pair unit follows as a source follower inside that loop.
* Junction areas: the kit's sg13_lv_* compute as/ad/ps/pd from w and ng (left at 0 here).
.subckt vcm_replica vdd vss vcm fbr nbias pbias nref
* ---- X0 = 1.02 (3/7 I0 + Iref/16) x 8 rppd units ----------------------------------------
* 12/7 I0 and Iref/4 into two strings of four of Rb's rppd unit in parallel (2 units): the X0
* of 3/7 I0 and Iref/16 into 8 units in series. I0 is flat over temperature; Iref/16 x 8 units
* is Iref Rb, the core's level, which rises from slow to fast, so that X0 leaves the tail
* Vdsat + 50 mV at fast 85 C and the TIA load 50 mV at slow 85 C (docs/design.md, section 3:
* ~0.21 V at slow 85 C, ~0.22 V at fast 85 C). Every device at four times its first area and
* its first density: a quarter of the mismatch variance in X0 (docs/design.md, section 5.2)
* 12/7 I0: four nref units (4u/2u, the reference's own diode size) carry 4 I0; a 28:12 pMOS
* mirror at L 2u returns 12/7 of I0
xni  pi nref vss vss sg13_lv_nmos w=16u l=2u ng=8
xpi  pi pi   vdd vdd sg13_lv_pmos w=56u l=2u ng=28
xpo  x0 pi   vdd vdd sg13_lv_pmos w=24u l=2u ng=12
* Iref/4: eight fingers of the pbias unit (32 fingers at Iref)
xpr  x0 pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=8
* two strings of four units, each 2 % longer than Rb's: X0 4 mV higher at slow 85 C, for the
* lower window under mismatch (the load's nominal headroom keeps 50 mV)
xr1  x0  rx1 vss rppd w=1u l=10.2u b=0
xr2  rx1 rx2 vss rppd w=1u l=10.2u b=0
xr3  rx2 rx3 vss rppd w=1u l=10.2u b=0
xr4  rx3 vss vss rppd w=1u l=10.2u b=0
xr5  x0  rx5 vss rppd w=1u l=10.2u b=0
xr6  rx5 rx6 vss rppd w=1u l=10.2u b=0
xr7  rx6 rx7 vss rppd w=1u l=10.2u b=0
xr8  rx7 vss vss rppd w=1u l=10.2u b=0
* ---- the replica pair units on their tail units ------------------------------------------
* tail units: four nbias units (64u/1u, 32 fingers each), four tenths of the pair's tail
xmt  xs  nbias vss vss sg13_lv_nmos w=256u l=1u ng=128
* pair units: four of the reference's gm unit (8u/0.3u, 4 fingers), four fifths of a pair
* half; four units for half the replica's own offset
xmr  md  fbr   xs  vss sg13_lv_nmos w=32u l=0.3u ng=16
* their drain held near the TIA's Vgs: eight pbias units (8 Iref) feed md, the pair units take
* four, a TIA-type diode (8 fingers of 2u/0.15u, the TIA device's finger at about its density)
* takes the rest
xpm  md  pbias vdd vdd sg13_lv_pmos w=512u l=1u ng=256
xnm  md  md    vss vss sg13_lv_nmos w=16u l=0.15u ng=8
* ---- amplifier: xs -> X0 ----------------------------------------------------------------
* first stage: pMOS pair at X0 (16u/1u, weak inversion, four times the first area for its
* offset), tail of 4 pbias fingers (Iref/8);
* nMOS mirror, its diode on the xs side, so that xs below X0 pulls o1 down and vcm up
xot  ot  pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xia  o1  x0    ot  vdd sg13_lv_pmos w=16u l=1u ng=8
xib  od  xs    ot  vdd sg13_lv_pmos w=16u l=1u ng=8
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
