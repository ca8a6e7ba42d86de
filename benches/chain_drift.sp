chain_drift: the chain's offsets at -20 and 85 C after calibration at 27 C, codes held
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice

* supply and source, inputs at common mode
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0 ac 0.5
vsn sn vcm1 dc 0 ac 0.5 180
rsp sp i1p 50
rsn sn i1n 50

* stages, each vref on the next stage's vcm; the fourth is the load
.include $ROOT/benches/coded_stage.inc
xs1 vdd i1p i1n o1p o1n vcm1 vcm2 coded_stage
xs2 vdd o1p o1n o2p o2n vcm2 vcm3 coded_stage
* 0 V but while stage 3's input null is searched
vx3p i3p o2p dc 0
vx3n i3n o2n dc 0
xs3 vdd i3p i3n o3p o3n vcm3 vcm4 coded_stage
xs4 vdd o3p o3n o4p o4n vcm4 vcm4 coded_stage

* calibration at 27 C, whatever the corner's temperature
.control
set stages = ( 1 2 3 )
option temp=27
.endc
.include $ROOT/benches/trim_search.inc

.control
let vv = v(vsup)
foreach k 1 2 3
  let code = 0
  foreach i 0 1 2 3 4 5
    let code = code + (v(xs{$k}.c{$i}) gt vv / 2) * 2 ^ $i
  end
  echo "code = $&code"
end

* the temperature steps' operating points at the trim search's aid, rshunt 1 GOhm
option rshunt=1e9
foreach t 27 -20 85
  option temp=$t
  echo "temp_c = $t"
* the chain as it stands, then stage 3's input null: the source that zeroes its output, at
* a slope of 10 (the stage's gain), to 0.1 mV at its output
  set vxs = 0
  set nn = 0
  set fin = 0
  while $fin = 0
.include $ROOT/benches/op_checked.inc
    let vo3 = v(o3p) - v(o3n)
    if $nn = 0
      let out = 1000 * vo3
      set outs = "$&out"
    end
    if abs(vo3) < 1e-4
      set fin = 1
    else
      if $nn >= 10
        echo "chain_drift: no null of stage 3's input in 10 steps, output $&vo3 V"
        quit 1
      end
      let vx = ($vxs) - vo3 / 10
      set vxs = "$&vx"
      let nx = $nn + 1
      set nn = "$&nx"
      let h = vx / 2
      set hp = "$&h"
      let h = -vx / 2
      set hn = "$&h"
      alter vx3p dc = $hp
      alter vx3n dc = $hn
    end
  end
  let d0 = v(i1p) - v(i1n)
  let d1 = v(o1p) - v(o1n)
  let d2 = v(o2p) - v(o2n)
  set s0 = "$&d0"
  set s1 = "$&d1"
  set s2 = "$&d2"
* each stage's DC gain at this temperature, at the null
  set prevplot = "$curplot"
  ac lin 1 1 1
  strcmp same "$curplot" "$prevplot"
  if $same = 0
    echo "chain_drift: the ac analysis failed (current plot still $curplot)"
    quit 1
  end
  let g1 = real((v(o1p) - v(o1n)) / (v(i1p) - v(i1n)))
  let g2 = real((v(o2p) - v(o2n)) / (v(o1p) - v(o1n)))
  let g3 = real((v(o3p) - v(o3n)) / (v(i3p) - v(i3n)))
* input-referred: each stage's own, less what the stage before hands it
  let os1 = 1000 * (($s1) / g1 - ($s0))
  let os2 = 1000 * (($s2) / g2 - ($s1))
  let in3 = -1000 * ($vxs)
  let os3 = in3 - 1000 * ($s2)
  let lin = in3 * g3
  echo "offset1_mv = $&os1"
  echo "offset2_mv = $&os2"
  echo "offset3_mv = $&os3"
  echo "in3_mv = $&in3"
  echo "out_mv = $outs"
  echo "out_lin_mv = $&lin"
  echo "dc_gain = $&g1"
  echo "dc_gain = $&g2"
  echo "dc_gain = $&g3"
  echo "null_steps = $nn"
* each stage's own offset less its own at 27 C
  if $t = 27
    set c1 = "$&os1"
    set c2 = "$&os2"
    set c3 = "$&os3"
  else
    let dr1 = os1 - ($c1)
    let dr2 = os2 - ($c2)
    let dr3 = os3 - ($c3)
    echo "drift1_mv = $&dr1"
    echo "drift2_mv = $&dr2"
    echo "drift3_mv = $&dr3"
  end
  alter vx3p dc = 0
  alter vx3n dc = 0
end
.endc
.end
