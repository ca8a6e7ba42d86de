* startup: cgm_bias powered from 0 V by a supply ramp of {tramp} (design review F7)
*
* The on-state comes from a separate .op that .nodeset forces into the on-state; it must lie in
* the designed range, or nothing is printed and the run fails (a meas that cannot succeed).
* Then a transient ramps the supply from 0 V through Rsrc; its initial point is the unique
* solution at a 0 V supply (checked: both currents below 1 % of the on-state). A current
* that never passes half of its on-state value prints no figure (each meas starts at -1 and is
* checked, so a failed meas leaves no old value behind).
* settle_ns: from the supply at 90 % (at the cell's vdd pin) until the current stays within 2 %
* of its on-state value, for Iref (tail mirror) and I0 (step-sink mirror); the larger is printed.
* The run ends 4 us after the ramp and the current must be in the band at the end, so a core
* that never starts, or starts late, cannot pass. A reference that holds with the supply can be in
* the band before the supply reaches 90 % on the slow ramp: its figure is then 0 ns.
* branch_pct: the start-up pull-up's on-state current (the drop across RSU, one Rb unit = 2 Rb)
* as a share of the core's Rb current, 100 (v(sp4) - v(su)) / (2 v(sb)); the injectors' leakage (nA)
* is not in it.
* Currents are read through bench-side mirror devices and 0 V-referenced bench sources only.
* Junction areas of the bench devices are left at 0: the kit computes them from w and ng.
*
* Loads, as the architecture places them:
* The load devices' drains sit at fixed bench voltages, so each mirror reads the reference at
* one Vds (no initial-condition step: the transient starts from a consistent 0 V-supply point).
*   nbias: the pair's tail, 10 nbias units (700 uA), drains held at 0.25 V: Iref = I(Vtl)/10
*   pbias: two TIA sides x (pMOS load ~5 + bleed ~5 units), 20 pbias units at Vsd = 0.3 V
*   nref : two output-CM step sinks of 10 nref units (~100 uA each): I0 = I(Vst)/20;
*          the trim DAC as 63 fingers of 2u/10u (~1 uA each, 1/10 of the nref unit's W/L)

.param rsrc=2
.param tdel=20n

* supply: 0 V for tdel, then a ramp of tramp to vdd, through Rsrc
Vsup vsrc 0 DC {vdd} PWL(0 0 {tdel} 0 {tdel+tramp} {vdd})
Rsrc vsrc vddi {rsrc}
* the ramp's start and end times, readable by the control block
Vton ton 0 {tdel+tramp}
Rton ton 0 1k
Vtdl tdl 0 {tdel}
Rtdl tdl 0 1k

Xdut vddi 0 nbias pbias nref cgm_bias

* Each load is one device of the loads' summed width (ng = the finger count), as the pair's tail is.
* nbias load: pair tail, 10 units of 64u/1u
XT  tl nbias 0    0    sg13_lv_nmos w=640u l=1u ng=320
Vtl tl 0 0.25
* pbias load: TIA loads and bleeds, 20 units of 64u/1u
XPL pl pbias vddi vddi sg13_lv_pmos w=1280u l=1u ng=640
Vpl vddi pl 0.3
* nref load: step sinks, 2 x 10 units of 4u/2u
XS  st nref 0 0 sg13_lv_nmos w=80u l=2u ng=40
Vst st 0 0.3
* nref load: trim DAC, 63 units of 2u/10u (~1 uA each)
XD  dc nref 0 0 sg13_lv_nmos w=126u l=10u ng=63
Vdc dc 0 0.3

* on-state guess for the .op (tt, 1.2 V); ngspice applies it to the transient's initial point too,
* where it is only a first guess: that point is solved again from it at a 0 V supply
.nodeset v(xdut.vn)=0.46 v(xdut.vpc)=0.8 v(xdut.sb)=0.09 v(nbias)=0.31 v(pbias)=0.7
.nodeset v(xdut.d1)=0.2 v(xdut.d2)=0.43 v(xdut.vcas1)=0.47 v(xdut.vcas2)=0.76 v(xdut.vcp)=0.36
.nodeset v(xdut.d)=0.36 v(xdut.a)=0.25 v(xdut.e)=0.67 v(nref)=0.4 v(xdut.su)=0

* rshunt (1 TOhm from every node to ground, set for every bench in signoff/amp.toml): at a 0 V
* supply and -20 C (slow corner) every device is off and the junctions leak ~1e-20 A, so the
* high-impedance nodes have no usable DC path: without the shunts Newton, gmin and source
* stepping all failed on the initial point, ngspice took it from its transient fallback, and that
* left vn at -1.6 mV. With them the point is solved directly.
.options method=gear reltol=1e-4

.control
* ---- on-state operating point ----
op
let iref_on = -i(vtl)/10
let i0_on = -i(vst)/20
let br_pct = 100*(v(xdut.sp4)-v(xdut.su))/(2*v(xdut.sb))
let t_on = v(ton)
let t_del = v(tdl)
set tdel_v = "$&t_del"
let vdd_on = v(vddi)
let tend = t_on + 4u
set iref_v = "$&iref_on"
set i0_v = "$&i0_on"
set tend_v = "$&tend"
let tchk = tend - 2n
set tchk_v = "$&tchk"
let iref_ua = 1e6*iref_on
let i0_ua = 1e6*i0_on
set iref_ua_v = "$&iref_ua"
set i0_ua_v = "$&i0_ua"
set br_v = "$&br_pct"
set vddf_v = "$&vsrc"
let okrange = (iref_on gt 40u) & (iref_on lt 130u) & (i0_on gt 7u) & (i0_on lt 14u)
echo "on-state: Iref=$&iref_on I0=$&i0_on branch=$&br_pct % vdd(pin)=$&vdd_on"
if okrange = 0
  echo "on-state out of the designed range: no figure"
  tran 1n 10n
  meas tran never when v(vddi)=100 cross=1
  quit
end

* ---- power-up from 0 V ----
tran 0.5n $tend_v 0 2n
let iref_t = -i(vtl)/10
let i0_t = -i(vst)/20
let e_ref = abs(iref_t/$iref_v - 1)
let e_i0 = abs(i0_t/$i0_v - 1)
* the run must start dead: both currents below 1 % of their on-state values at t = 0
meas tran ir_0 find iref_t at=0
meas tran i0_0 find i0_t at=0
let dead0 = (abs(ir_0) lt 0.01*$iref_v) & (abs(i0_0) lt 0.01*$i0_v)
let t90 = -1
meas tran t90 when v(vddi)=0.9*$vddf_v rise=1
let th_ref = -1
meas tran th_ref when iref_t=0.5*$iref_v rise=1 td=$tdel_v
let th_i0 = -1
meas tran th_i0 when i0_t=0.5*$i0_v rise=1 td=$tdel_v
let tl_ref = -1
meas tran tl_ref when e_ref=0.02 cross=last
let tl_i0 = -1
meas tran tl_i0 when e_i0=0.02 cross=last
let ee_ref = 1
let ee_i0 = 1
meas tran ee_ref find e_ref at=$tchk_v
meas tran ee_i0 find e_i0 at=$tchk_v
let started = (t90 gt 0) & (th_ref gt 0) & (th_i0 gt 0) & (tl_ref gt 0) & (tl_i0 gt 0)
let settled = (ee_ref lt 0.02) & (ee_i0 lt 0.02)
if started & settled & dead0
  let iref_ns = 1e9*(tl_ref - t90)
  let i0_ns = 1e9*(tl_i0 - t90)
  if iref_ns lt 0
    let iref_ns = 0
  end
  if i0_ns lt 0
    let i0_ns = 0
  end
  let settle_ns = iref_ns
  if i0_ns gt iref_ns
    let settle_ns = i0_ns
  end
  echo "settle_ns = $&settle_ns"
  echo "iref_ns = $&iref_ns"
  echo "i0_ns = $&i0_ns"
  echo "branch_pct = $br_v"
  echo "iref_ua = $iref_ua_v"
  echo "i0_ua = $i0_ua_v"
else
  echo "the reference did not start or did not settle: no figure"
  meas tran never when v(vddi)=100 cross=1
end
.endc
.end
