* tia: shunt-feedback transimpedance stage, one side of the amplifier.
* Ports: vdd vss in fb out pbias nref
* Junction areas: the kit's sg13_lv_nmos/pmos compute as/ad/ps/pd from w and ng when left
* at 0 (every device here leaves them at 0 on purpose).
*   in  : the pair's drain, a virtual ground; also where the trim DAC's current enters
*   fb  : the feedback network's input end; the level above ties it to in (a separate
*         port so that a loop bench can break the loop there)
*   out : drives the 1 pF load and the next stage's pair directly
* Output common mode: Vout,cm = Vgs(xmn) + (Iset + Idac/2) Rf. The step is a reference
* current (V0/R0, mirrored from nref) times an rppd, so it holds as Rf/R0 does (design
* review F3); the bleed takes the pair's drain current so that only the step current
* flows in Rf.
.subckt tia vdd vss in fb out pbias nref
* common-source amplifier, 24u/0.2u (12 fingers of 2u): ~240 uA, gm ~2.9 mS at tt (the load
* less the Rf current); L = 0.2u puts Vgs near 0.46 V, the pair's drain bias (headroom for
* pair and tail, F2)
xmn out in vss vss sg13_lv_nmos w=24u l=0.2u ng=12
* pMOS current-source load: 176 pbias fingers (2u/1u, 5.5 of the reference's 32-finger unit)
* ~370 to 385 uA = xmn plus the Rf current; the unit's own L so that the ratio holds
xml out pbias vdd vdd sg13_lv_pmos w=352u l=1u ng=176
* bleed: 160 pbias fingers (5 units) = 5 Iref ~350 uA = the pair half's drain current (half
* the tail's 10 nbias units): only the set current flows in Rf. Its drain (~0.15 pF with
* overlap) is most of the TIA's input capacitance
xmb in pbias vdd vdd sg13_lv_pmos w=320u l=1u ng=160
* set-current sink: 5 nref units (10 fingers of 2u/2u, I0/2 ~5.2 uA each) ~52 uA; with the
* DAC's ~28 uA a side and the pair's excess over the bleed the step puts out near 0.72 V,
* inside the next pair's window
xms in nref vss vss sg13_lv_nmos w=20u l=2u ng=10
* feedback resistor Rf: 12 of Rb's rppd unit (1u x 10u), three parallel strings of four,
* 4/3 unit = 8/3 Rb ~3.47 kOhm, so Rf/Rb is a count of units and the units' end resistance
* is the same share of both (design review R7); gain = gm_pair (Rf - 1/gm) T/(1+T) ~10 V/V
xrf1a out  rf1a vss rppd w=1u l=10u b=0
xrf1b rf1a rf1b vss rppd w=1u l=10u b=0
xrf1c rf1b rf1c vss rppd w=1u l=10u b=0
xrf1d rf1c fb   vss rppd w=1u l=10u b=0
xrf2a out  rf2a vss rppd w=1u l=10u b=0
xrf2b rf2a rf2b vss rppd w=1u l=10u b=0
xrf2c rf2b rf2c vss rppd w=1u l=10u b=0
xrf2d rf2c fb   vss rppd w=1u l=10u b=0
xrf3a out  rf3a vss rppd w=1u l=10u b=0
xrf3b rf3a rf3b vss rppd w=1u l=10u b=0
xrf3c rf3b rf3c vss rppd w=1u l=10u b=0
xrf3d rf3c fb   vss rppd w=1u l=10u b=0
* feedback capacitor: MIM 3.6u x 3.6u ~20 fF across Rf, damps the loop (design review F1)
xcf out fb cap_cmim w=3.6u l=3.6u
.ends tia
