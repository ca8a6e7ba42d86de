chain: three identical stages cascaded DC-coupled (and a fourth as the load), .ac
* Figures: stage_gain_db (differential gain at 10 MHz of each stage), out_cm_v (its
* output common mode), margin_mv (least Vds - Vdsat at peak swing of tail, pair, bleed and
* load; the load's Vds is taken 0.1 V lower, the output's peak a side; design review F2),
* window_mv (the smaller margin of a pair's input common mode inside its window
* [Vgs_pair + Vdsat_tail, Vgs_tia + Vth_pair]; F3), for stage 1 (its input at vcm) and for
* the pair after each stage; step_mv (the output CM step S above the TIA's input, p side),
* k (gm Rb of the stage's reference, the constant-gm factor) and loop_t (the TIA's
* low-frequency loop gain T, estimated from the operating point), for each stage.
* The first stage's inputs sit at its own vcm (the replica output), through the signal
* source's 50 ohm a side. Each output carries 1 pF and its next stage. Comparator clocks
* are parked low by kit tie cells. Each stage's trim code comes through kit buffers from
* bench sources and is set by a binary search on operating points, stage after stage (as
* the stages' own searches do in sequence, design review F5): a chain without trim sees
* the DAC's odd half unit (0.24 mV) amplified 1000 times.
* KLU and ten gmin steps: each operating point of the four-stage netlist converges two to
* four times faster than with the default solver and stepping, to the same solution
* (tt 27 C chain, scratch run: outputs equal to 0.1 mV)
.options klu gminsteps=10
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0 ac 0.5
vsn sn vcm1 dc 0 ac 0.5 180
rsp sp i1p 50
rsn sn i1n 50
.include $ROOT/benches/coded_stage.inc
xs1 vdd i1p i1n o1p o1n vcm1 coded_stage
xs2 vdd o1p o1n o2p o2n vcm2 coded_stage
xs3 vdd o2p o2n o3p o3n vcm3 coded_stage
xs4 vdd o3p o3n o4p o4n vcm4 coded_stage
.control
* the fourth stage is the load: its own output is not measured
set stages = ( 1 2 3 )
.endc
.include $ROOT/benches/trim_search.inc
.control
* per stage: DC margins from the operating point (schematic device names)
foreach k 1 2 3
  let mt = @n.xs{$k}.xa.xcore.xpair.xmt.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xcore.xpair.xmt.nsg13_lv_nmos[vdss]
  let m1 = @n.xs{$k}.xa.xcore.xpair.xm1.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xcore.xpair.xm1.nsg13_lv_nmos[vdss]
  let m2 = @n.xs{$k}.xa.xcore.xpair.xm2.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xcore.xpair.xm2.nsg13_lv_nmos[vdss]
  let b1 = abs(@n.xs{$k}.xa.xcore.xtiap.xmb.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xcore.xtiap.xmb.nsg13_lv_pmos[vdss]
  let b2 = abs(@n.xs{$k}.xa.xcore.xtian.xmb.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xcore.xtian.xmb.nsg13_lv_pmos[vdss]
  let l1 = abs(@n.xs{$k}.xa.xcore.xtiap.xml.nsg13_lv_pmos[vds]) - 0.1 - @n.xs{$k}.xa.xcore.xtiap.xml.nsg13_lv_pmos[vdss]
  let l2 = abs(@n.xs{$k}.xa.xcore.xtian.xml.nsg13_lv_pmos[vds]) - 0.1 - @n.xs{$k}.xa.xcore.xtian.xml.nsg13_lv_pmos[vdss]
  let c1 = abs(@n.xs{$k}.xa.xcore.xtiap.xmc.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xcore.xtiap.xmc.nsg13_lv_pmos[vdss]
  let c2 = abs(@n.xs{$k}.xa.xcore.xtian.xmc.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xcore.xtian.xmc.nsg13_lv_pmos[vdss]
  compose mv values mt m1 m2 b1 b2 c1 c2 l1 l2
  let marg = 1000 * vecmin(mv)
  let vcmo = (v(o{$k}p) + v(o{$k}n)) / 2
  echo "out_cm_v = $&vcmo"
  echo "margin_mv = $&marg"
* the step S = Vout - Vin of the p side's TIA, and the current in its Rf (load less device)
  let stp = v(o{$k}p) - v(xs{$k}.xa.dp)
  let irf = abs(@n.xs{$k}.xa.xcore.xtiap.xml.nsg13_lv_pmos[ids]) - @n.xs{$k}.xa.xcore.xtiap.xmn.nsg13_lv_nmos[ids]
  let rf = stp / irf
  let stpmv = 1000 * stp
  echo "step_mv = $&stpmv"
* k = gm(M1) Rb of the stage's reference, Rb = v(sb) / (current of the four M2 units)
  let gm1 = @n.xs{$k}.xa.xbias.xm1.nsg13_lv_nmos[gm]
  let i2 = @n.xs{$k}.xa.xbias.xm2a.nsg13_lv_nmos[ids] + @n.xs{$k}.xa.xbias.xm2b.nsg13_lv_nmos[ids] + @n.xs{$k}.xa.xbias.xm2c.nsg13_lv_nmos[ids] + @n.xs{$k}.xa.xbias.xm2d.nsg13_lv_nmos[ids]
  let kk = gm1 * v(xs{$k}.xa.xbias.sb) / i2
  echo "k = $&kk"
* low-frequency loop gain of the p side's TIA, estimated from the operating point:
* T = gm R_in / ((Rf + R_in) G_out + 1), G_in = gds of pair half, bleeds and set sink
* (the DAC's switches left out), G_out = gds of device and load + 1/Rcm, Rcm = 8 units = 6 Rf
  let gin = @n.xs{$k}.xa.xcore.xpair.xm1.nsg13_lv_nmos[gds] + @n.xs{$k}.xa.xcore.xtiap.xmb.nsg13_lv_pmos[gds] + @n.xs{$k}.xa.xcore.xtiap.xmc.nsg13_lv_pmos[gds] + @n.xs{$k}.xa.xcore.xtiap.xms.nsg13_lv_nmos[gds]
  let gout = @n.xs{$k}.xa.xcore.xtiap.xmn.nsg13_lv_nmos[gds] + @n.xs{$k}.xa.xcore.xtiap.xml.nsg13_lv_pmos[gds] + 1 / (6 * rf)
  let gmt = @n.xs{$k}.xa.xcore.xtiap.xmn.nsg13_lv_nmos[gm]
  let tt = gmt / gin / ((rf + 1 / gin) * gout + 1)
  echo "loop_t = $&tt"
end
* each pair's input window: stage 1's around vcm (the replica), stage k+1's around stage k's
* output common mode
foreach k 1 2 3 4
  let lo = @n.xs{$k}.xa.xcore.xpair.xmt.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xcore.xpair.xmt.nsg13_lv_nmos[vdss]
  let hi1 = @n.xs{$k}.xa.xcore.xpair.xm1.nsg13_lv_nmos[vds] + @n.xs{$k}.xa.xcore.xpair.xm1.nsg13_lv_nmos[vth] - @n.xs{$k}.xa.xcore.xpair.xm1.nsg13_lv_nmos[vgs]
  let hi2 = @n.xs{$k}.xa.xcore.xpair.xm2.nsg13_lv_nmos[vds] + @n.xs{$k}.xa.xcore.xpair.xm2.nsg13_lv_nmos[vth] - @n.xs{$k}.xa.xcore.xpair.xm2.nsg13_lv_nmos[vgs]
  compose wv values lo hi1 hi2
  let win = 1000 * vecmin(wv)
  echo "window_mv = $&win"
end
ac dec 20 1e6 1e9
let gi = db(v(i1p) - v(i1n))
let go1 = db(v(o1p) - v(o1n))
let go2 = db(v(o2p) - v(o2n))
let go3 = db(v(o3p) - v(o3n))
meas ac g0 find gi at=10e6
meas ac g1 find go1 at=10e6
meas ac g2 find go2 at=10e6
meas ac g3 find go3 at=10e6
let s1 = g1 - g0
let s2 = g2 - g1
let s3 = g3 - g2
echo "stage_gain_db = $&s1"
echo "stage_gain_db = $&s2"
echo "stage_gain_db = $&s3"
.endc
.end
