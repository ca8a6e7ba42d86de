* gm_pair: nMOS differential transconductance pair with its tail.
* Ports: vdd vss inp inn dp dn nbias
* Junction areas: the kit's sg13_lv_nmos computes as/ad/ps/pd from w, ng when left at 0.
* gm of each half = 5 k/Rb: each half is five reference units (W=8u L=0.3u ng=4, the
* constant-gm core's M1) at the unit's current density, so gain is a ratio of geometries
* and resistors (architecture, gm_pair).
.subckt gm_pair vdd vss inp inn dp dn nbias
* input pair: 5 units each (40u/0.3u, 20 fingers of 2u) at ~350 uA: 5 k/Rb ~4.2 mS by the
* reference, ~3.6 mS in place (source ~0.2 V up: body effect); moderate inversion, Vdsat
* ~0.16 V; halves are separate instances (each its own mismatch draw)
xm1 dp inp cs vss sg13_lv_nmos w=40u l=0.3u ng=20
xm2 dn inn cs vss sg13_lv_nmos w=40u l=0.3u ng=20
* tail: 10 nbias mirror units (the reference's 64u/1u diode, 32 fingers of 2u/1u each), so
* 2 x 5 reference currents = 700 uA; same L and finger as the diode for a ratio that holds;
* Vdsat ~0.13 V at Vds ~0.25 V (headroom, F2)
xmt cs nbias vss vss sg13_lv_nmos w=640u l=1u ng=320
* estimated wire load of the tail node: the quad's sources to the tail array, ~30 um of
* Metal2 at ~0.12 fF/um (docs/design.md, floor plan)
cwcs cs vss 3.6f
.ends gm_pair
