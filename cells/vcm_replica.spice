* vcm_replica: half-scale replica of one half-circuit with no signal; its output is the
* stage's output common mode, which is also the input common mode that the stage wants.
* Ports: vdd vss vcm nbias pbias nref
* Junction areas: the kit's sg13_lv_nmos/pmos compute as/ad/ps/pd from w and ng when left
* at 0 (every device here leaves them at 0 on purpose).
* The first stage of a chain has no TIA before it: its user biases the inputs from vcm
* (through the source resistors), so its input sits where later stages' inputs sit, at
* every corner and temperature. The pair half's drain current is copied by a plain
* sink (no pair device: a gate tied to vcm would give the replica a second, dead state at
* vcm ~0 V); that sink sits at ~0.5 V where the tail sits at ~0.25 V, a small systematic
* error of the copy.
.subckt vcm_replica vdd vss vcm nbias pbias nref
* half of a pair half's current: 2.5 nbias units (80 fingers of 2u/1u) = 2.5 Iref
xmt rin nbias vss vss sg13_lv_nmos w=160u l=1u ng=80
* half-scale TIA: amplifier 6 fingers, load 88, bleed 80 (half of the TIA's 12, 176, 160)
xmn vcm rin vss vss sg13_lv_nmos w=12u l=0.2u ng=6
xml vcm pbias vdd vdd sg13_lv_pmos w=176u l=1u ng=88
xmb rin pbias vdd vdd sg13_lv_pmos w=160u l=1u ng=80
* step sink: 1.5 nref units (3 fingers), set at tt so that vcm equals the chain's output CM
* (the plain sink draws more than the pair half it copies, see above): vcm 0.73 V at tt
xms rin nref vss vss sg13_lv_nmos w=6u l=2u ng=3
* twice Rf: 24 of Rb's rppd unit (1u x 10u), three parallel strings of eight (8/3 unit)
xr1a vcm r1a vss rppd w=1u l=10u b=0
xr1b r1a r1b vss rppd w=1u l=10u b=0
xr1c r1b r1c vss rppd w=1u l=10u b=0
xr1d r1c r1d vss rppd w=1u l=10u b=0
xr1e r1d r1e vss rppd w=1u l=10u b=0
xr1f r1e r1f vss rppd w=1u l=10u b=0
xr1g r1f r1g vss rppd w=1u l=10u b=0
xr1h r1g rin vss rppd w=1u l=10u b=0
xr2a vcm r2a vss rppd w=1u l=10u b=0
xr2b r2a r2b vss rppd w=1u l=10u b=0
xr2c r2b r2c vss rppd w=1u l=10u b=0
xr2d r2c r2d vss rppd w=1u l=10u b=0
xr2e r2d r2e vss rppd w=1u l=10u b=0
xr2f r2e r2f vss rppd w=1u l=10u b=0
xr2g r2f r2g vss rppd w=1u l=10u b=0
xr2h r2g rin vss rppd w=1u l=10u b=0
xr3a vcm r3a vss rppd w=1u l=10u b=0
xr3b r3a r3b vss rppd w=1u l=10u b=0
xr3c r3b r3c vss rppd w=1u l=10u b=0
xr3d r3c r3d vss rppd w=1u l=10u b=0
xr3e r3d r3e vss rppd w=1u l=10u b=0
xr3f r3e r3f vss rppd w=1u l=10u b=0
xr3g r3f r3g vss rppd w=1u l=10u b=0
xr3h r3g rin vss rppd w=1u l=10u b=0
* MIM across the feedback and a MIM to ground: vcm is a DC bias, keep it quiet
xcf vcm rin cap_cmim w=3.6u l=3.6u
xcd vcm vss cap_cmim w=18u l=18u
.ends vcm_replica
