chain: three identical stages cascaded DC-coupled (and a fourth as the load), .ac
* Figures: stage_gain_db (differential gain at 10 MHz of each stage), out_cm_v (its output
* common mode), step_mv (the output CM step S above the TIA's input, p side) and k (gm Rb of
* the stage's reference, the constant-gm factor), for each stage. The margins of the design
* review's F2 and F3 and the TIA's loop gain are DC figures of the devices: the margins bench
* prints them.
* The first stage's inputs sit at its own vcm (the replica output), through the signal
* source's 50 ohm a side. Each output carries 1 pF and its next stage. Comparator clocks
* are parked low by kit tie cells. Each stage's trim code comes through kit buffers from
* bench sources and is set by a binary search on operating points, stage after stage (as
* the stages' own searches do in sequence, design review F5): a chain without trim sees
* the DAC's odd half unit (0.24 mV) amplified 1000 times.
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0 ac 0.5
vsn sn vcm1 dc 0 ac 0.5 180
rsp sp i1p 50
rsn sn i1n 50
.include $ROOT/benches/coded_stage.inc
xs1 vdd i1p i1n o1p o1n vcm1 vcm2 coded_stage
xs2 vdd o1p o1n o2p o2n vcm2 vcm3 coded_stage
xs3 vdd o2p o2n o3p o3n vcm3 vcm4 coded_stage
xs4 vdd o3p o3n o4p o4n vcm4 vcm4 coded_stage
.control
* the fourth stage is the load: its own output is not measured
set stages = ( 1 2 3 )
.endc
.include $ROOT/benches/trim_search.inc
.control
* per stage: output common mode, the step S = Vout - Vin of the p side's TIA, and k = gm(M1) Rb
* of the stage's reference, Rb = v(sb) / (current of the four M2 units): node voltages and
* the reference's devices (schematic), which the drawn core's extraction leaves by name
foreach k 1 2 3
  let vcmo = (v(o{$k}p) + v(o{$k}n)) / 2
  echo "out_cm_v = $&vcmo"
  let stpmv = 1000 * (v(o{$k}p) - v(xs{$k}.xa.dp))
  echo "step_mv = $&stpmv"
  let gm1 = @n.xs{$k}.xa.xrest.xbias.xm1.nsg13_lv_nmos[gm]
  let i2 = @n.xs{$k}.xa.xrest.xbias.xm2a.nsg13_lv_nmos[ids] + @n.xs{$k}.xa.xrest.xbias.xm2b.nsg13_lv_nmos[ids] + @n.xs{$k}.xa.xrest.xbias.xm2c.nsg13_lv_nmos[ids] + @n.xs{$k}.xa.xrest.xbias.xm2d.nsg13_lv_nmos[ids]
  let kk = gm1 * v(xs{$k}.xa.xrest.xbias.sb) / i2
  echo "k = $&kk"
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
