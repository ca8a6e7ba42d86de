* tia: shunt-feedback transimpedance stage, one side of the amplifier.
* Ports: vdd vss in fb out pbias pcm nref
* Junction areas: the kit's sg13_lv_nmos/pmos compute as/ad/ps/pd from w and ng when left
* at 0 (every device here leaves them at 0 on purpose).
*   in  : the pair's drain, a virtual ground; also where the trim DAC's current enters
*   fb  : the feedback network's input end; the level above ties it to in (a separate
*         port so that a loop bench can break the loop there)
*   out : drives the 1 pF load and the next stage's pair directly
*   pcm : gate of the trimmed part of the bleed, from the stage's common-mode loop
*         (cells/cmfb.spice)
*   nref: gate of the set sink (I0 = V0/R0 from the reference)
* Output common mode: Vout,cm = Vgs(xmn) + S, S = I_Rf Rf with I_Rf = Iset + Idac/2 + (pair
* half - bleed). The common-mode loop sets Iset so that Vout,cm equals the replica's vcm at
* every corner (design review R2): the step S is held by a loop on the bleed, not by a
* difference of mirrored currents.
.subckt tia vdd vss in fb out pbias pcm nref
* common-source amplifier, 16u/0.15u (8 fingers of 2u): ~300 uA at tt (the load less the Rf
* current). Its Vgs is the pair's drain voltage: the short L (reverse short-channel effect
* of the lv nMOS) and the density put it 50 to 70 mV above the pair's Vgs at every corner
* (0.515 V at 450 uA, ff 85 C; 0.56 V at 300 uA, tt 27 C; scratch sweep), so the pair keeps
* Vds >= Vdsat + 50 mV above the tail's X0 (design review R2: the window widened)
xmn out in vss vss sg13_lv_nmos w=16u l=0.15u ng=8
* pMOS current-source load: 176 pbias fingers (2u/1u, 5.5 of the reference's 32-finger unit)
* ~370 to 385 uA = xmn plus the Rf current; the unit's own L so that the ratio holds
xml out pbias vdd vdd sg13_lv_pmos w=352u l=1u ng=176
* bleed, fixed part: 152 pbias fingers (4.75 units), ~0.95 of the pair half's drain current
* (5 Iref); the pair half carries 5 Iref +4 % at fast 85 C and -12 % at slow -20 C (the tail's
* Vds is not its diode's), which the trimmed part takes up
xmb in pbias vdd vdd sg13_lv_pmos w=304u l=1u ng=152
* bleed, trimmed part: 16 fingers of the same 2u/1u (half a unit), gate pcm from the
* common-mode loop: ~35 uA at pcm = pbias, 0 to ~80 uA over its range. The loop's error
* amplifier sees its own mirror's diode at that same Vsg, so it works balanced. Both parts'
* drains are most of the TIA's input capacitance
xmc in pcm vdd vdd sg13_lv_pmos w=32u l=1u ng=16
* set sink: 4 nref units (8 fingers of 2u/2u, the reference's nref diode is 4u/2u at I0):
* 4 I0 ~41 uA, a current that holds as V0/R0 does; long L for matching between the sides
xms in nref vss vss sg13_lv_nmos w=16u l=2u ng=8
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
