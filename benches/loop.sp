loop: each transimpedance loop broken (Middlebrook double injection), Cf in place
* The stage under test is amp's blocks with amp_core's feedback ends (fbp, fbn) left open by
* amp's strap: a zero-volt probe joins each TIA input (gate side, dp/dn) to its feedback end,
* and a current injector sits at the feedback end; both sides are injected at once in
* antiphase (differential mode). The loop is broken in the core itself, so
* the same deck measures the drawn core once it is extracted (design review, R8). A driver
* stage before it sets its input common mode, 1 pF and a load stage sit on each output. Trim
* codes at mid scale from tie cells, comparator clocks parked low.
*   voltage injection: Tv = -v(f)/v(g);  current injection: Ti = i(into Rf)/i(into gate side)
*   T = (Tv Ti - 1)/(Tv + Ti + 2)  (loop gain; positive at low frequency)
* Figures, each side: pm_deg (180 + phase of T where |T| = 1), peak_db (the side's
* closed-loop gain maximum above its 10 MHz value).
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0 ac 0.5
vsn sn vcm1 dc 0 ac 0.5 180
rsp sp i1p 50
rsn sn i1n 50
* driver stage
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 lo dec1 lo lo lo lo lo hi lo amp
xlo lo vdd 0 sg13g2_tielo
xhi hi vdd 0 sg13g2_tiehi
c1p o1p 0 1p
c1n o1n 0 1p
* stage under test: amp's blocks with the core's feedback ends (fbp, fbn) as bench nodes
xbias vdd 0 nbias pbias nref cgm_bias
xcore vdd 0 o1p o1n outp outn dp dn fbp fbn nbias pbias pcm nref amp_core
* its output common-mode loop holds the outputs at the load stage's vcm (amp's vref)
xcmfb vdd 0 outp outn vcm3 pcm nbias cmfb
xdac vdd 0 dp dn lo lo lo lo lo hi nref trim_dac
xlp vdd 0 outp outn cip cin lo cmp_lp
cwcp cip 0 1.2f
cwcn cin 0 1.2f
xcmp vdd 0 cip cin lo dec2 dec2b strongarm
xrep vdd 0 vcm2 vcm2 nbias pbias nref vcm_replica
* amp's wire estimates on the same nets (cmp_clk and the code on the tie cells)
xw2 0 dp dn outp outn nbias pbias nref pcm vcm2 vcm3 lo dec2 lo lo lo lo lo hi amp_wires
vip dp fbp dc 0 ac 0
iip 0 fbp dc 0 ac 0
vin dn fbn dc 0 ac 0 180
iin 0 fbn dc 0 ac 0 180
c2p outp 0 1p
c2n outn 0 1p
* load stage
x3 vdd 0 outp outn o3p o3n vcm3 vcm3 lo dec3 lo lo lo lo lo hi lo amp
c3p o3p 0 1p
c3n o3n 0 1p
.control
op
* closed loop: each side's gain from the stage input
ac dec 40 1e6 1e10
let gp = db(v(outp) / (v(o1p) - v(o1n)))
let gn = db(v(outn) / (v(o1n) - v(o1p)))
meas ac gp10 find gp at=10e6
meas ac gpmax max gp from=1e6 to=1e10
meas ac gn10 find gn at=10e6
meas ac gnmax max gn from=1e6 to=1e10
let pkp = gpmax - gp10
let pkn = gnmax - gn10
echo "peak_db = $&pkp"
echo "peak_db = $&pkn"
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
* differential injection: both sides at once in antiphase (the n side's sources carry 180
* degrees), so that the common-mode loop
* (cells/cmfb.spice) is not excited and each side's figure is its differential half-loop
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 40 1e6 1e10
let tvp = -v(fbp) / v(dp)
let tvn = -v(fbn) / v(dn)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 1e6 1e10
let tip = (1 + i(vip)) / (-i(vip))
* the n side injects -1: into its feedback end flows -1 + i(vin), into its gate side -i(vin)
let tin = (-1 + i(vin)) / (-i(vin))
let tvp2 = ac2.tvp
let tvn2 = ac2.tvn
* side p
let t = (tvp2 * tip - 1) / (tvp2 + tip + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac fcp when tdb=0 fall=1 from=1e6 to=1e10
meas ac php find tph at=fcp
let pmp = 180 + php
echo "pm_deg = $&pmp"
let t0 = mag(t[0])
echo "t0_p = $&t0"
* side n
let t = (tvn2 * tin - 1) / (tvn2 + tin + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac fcn when tdb=0 fall=1 from=1e6 to=1e10
meas ac phn find tph at=fcn
let pmn = 180 + phn
echo "pm_deg = $&pmn"
let fcm = fcn / 1e6
echo "fc_mhz = $&fcm"
.endc
.end
