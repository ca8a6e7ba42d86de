cmloop: the stage's two common-mode loops broken (Middlebrook double injection)
* The output common-mode loop (cells/cmfb.spice) is broken at pcm, between the error
* amplifier's output (feedback side) and the trimmed bleeds' gates in the core (gate side);
* the replica's loop (cells/vcm_replica.spice) at fbr, between its output vcm and its pair
* unit's gate. Both probes are 0 V sources with a current injector at the feedback side, so
* the operating point stays the closed loop's. The stage under test is amp's blocks with
* these two straps open; a driver stage before it sets its input common mode, 1 pF and a
* load stage sit on each output. Trim codes at mid scale from tie cells, comparator clocks
* parked low.
*   voltage injection: Tv = -v(f)/v(g);  current injection: Ti = i(into f side)/i(into g side)
*   T = (Tv Ti - 1)/(Tv + Ti + 2)  (loop gain; positive at low frequency)
* Figures: pm_deg (180 + phase of T where |T| = 1), printed for the common-mode loop, then for
* the replica's loop; t0 (|T| at 1 kHz) and fc_mhz (crossover) of each.
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0
vsn sn vcm1 dc 0
rsp sp i1p 50
rsn sn i1n 50
* driver stage
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 lo dec1 lo lo lo lo lo hi lo amp
xlo lo vdd 0 sg13g2_tielo
xhi hi vdd 0 sg13g2_tiehi
c1p o1p 0 1p
c1n o1n 0 1p
* stage under test: amp's blocks with the two loops' straps open
xbias vdd 0 nbias pbias nref cgm_bias
xcore vdd 0 o1p o1n outp outn dp dn dp dn nbias pbias pcmg nref amp_core
* its output common-mode loop holds the outputs at the load stage's vcm (amp's vref)
xcmfb vdd 0 outp outn vcm3 pcmf nbias cmfb
xdac vdd 0 dp dn lo lo lo lo lo hi nref trim_dac
xlp vdd 0 outp outn cip cin lo cmp_lp
cwcp cip 0 1.2f
cwcn cin 0 1.2f
xcmp vdd 0 cip cin lo dec2 dec2b strongarm
xrep vdd 0 vcm2 fbrg nbias pbias nref vcm_replica
* amp's wire estimates on the same nets: pcm's on the loop's output side of the break
xw2 0 dp dn outp outn nbias pbias nref pcmf vcm2 vcm3 lo dec2 lo lo lo lo lo hi amp_wires
vpc pcmg pcmf dc 0 ac 0
ipc 0 pcmf dc 0 ac 0
vpr fbrg vcm2 dc 0 ac 0
ipr 0 vcm2 dc 0 ac 0
c2p outp 0 1p
c2n outn 0 1p
* load stage
x3 vdd 0 outp outn o3p o3n vcm3 vcm3 lo dec3 lo lo lo lo lo hi lo amp
c3p o3p 0 1p
c3n o3n 0 1p
.control
op
* ---- common-mode loop, at pcm ----
alter @vpc[acmag] = 1
ac dec 40 1e3 1e10
let tv = -v(pcmf) / v(pcmg)
alter @vpc[acmag] = 0
alter @ipc[acmag] = 1
ac dec 40 1e3 1e10
let ti = (1 + i(vpc)) / (-i(vpc))
let tvc = ac1.tv
let t = (tvc * ti - 1) / (tvc + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac fcc when tdb=0 fall=1 from=1e3 to=1e10
meas ac phc find tph at=fcc
let pmc = 180 + phc
let t0c = mag(t[0])
let fcm = fcc / 1e6
echo "pm_deg = $&pmc"
echo "t0_cm = $&t0c"
echo "fc_cm_mhz = $&fcm"
alter @ipc[acmag] = 0
* ---- replica's loop, at fbr ----
alter @vpr[acmag] = 1
ac dec 40 1e3 1e10
let tv = -v(vcm2) / v(fbrg)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 40 1e3 1e10
let ti = (1 + i(vpr)) / (-i(vpr))
let tvr = ac3.tv
let t = (tvr * ti - 1) / (tvr + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac fcr when tdb=0 fall=1 from=1e3 to=1e10
meas ac phr find tph at=fcr
let pmr = 180 + phr
let t0r = mag(t[0])
let fcrm = fcr / 1e6
echo "pm_deg = $&pmr"
echo "t0_rep = $&t0r"
echo "fc_rep_mhz = $&fcrm"
.endc
.end
