dac: trim reach and step, all 64 codes, input-referred through the stage's gain
* One stage, inputs at its vcm through 50 ohm a side, 1 pF and the next stage on each
* output. Its trim pins come through kit buffers from bench sources. For each code the
* output offset is taken from an operating point and referred to the input by the stage's
* DC gain (measured here with +-0.5 mV at code 32): trim(c) = vout(c)/A.
* It writes dac_codes.txt; tools/dac.py prints step_mv (largest |trim(c+1) - trim(c)|),
* span_mv (reach from the stage's own zero, trim = 0, to each end: the smaller of trim(63) and
* -trim(0); with mismatch the stage's own offset uses up part of one end) and lsb_mv (the
* mean step). Every op is benches/op_checked.inc: a failed one stops the run.
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0
vsn sn vcm1 dc 0
rsp sp i1p 50
rsn sn i1n 50
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 lo dec1 b0 b1 b2 b3 b4 b5 lo amp
x2 vdd 0 o1p o1n o2p o2n vcm2 vcm2 lo dec2 lo lo lo lo lo hi lo amp
xlo lo vdd 0 sg13g2_tielo
xhi hi vdd 0 sg13g2_tiehi
xb0 b0 c0 vdd 0 sg13g2_buf_1
xb1 b1 c1 vdd 0 sg13g2_buf_1
xb2 b2 c2 vdd 0 sg13g2_buf_1
xb3 b3 c3 vdd 0 sg13g2_buf_1
xb4 b4 c4 vdd 0 sg13g2_buf_1
xb5 b5 c5 vdd 0 sg13g2_buf_1
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc {vdd}
c1p o1p 0 1p
c1n o1n 0 1p
c2p o2p 0 1p
c2n o2n 0 1p
* a fresh record each run
.control
shell rm -f dac_codes.txt
.include $ROOT/benches/op_checked.inc
let vv = v(vsup)
set vhi = "$&vv"
* DC gain at code 32 (code 100000 is where the sources start)
alter vsp dc = 0.25e-3
alter vsn dc = -0.25e-3
.include $ROOT/benches/op_checked.inc
let vo = v(o1p) - v(o1n)
echo "gain_point 0.5e-3 $&vo" >> dac_codes.txt
alter vsp dc = -0.25e-3
alter vsn dc = 0.25e-3
.include $ROOT/benches/op_checked.inc
let vo = v(o1p) - v(o1n)
echo "gain_point -0.5e-3 $&vo" >> dac_codes.txt
alter vsp dc = 0
alter vsn dc = 0
* all codes, 0 to 63
let c = 0
while c < 64
  foreach i 0 1 2 3 4 5
    let bit = floor(c / 2^$i) - 2 * floor(c / 2^($i + 1))
    if bit > 0.5
      alter vc{$i} dc = $vhi
    else
      alter vc{$i} dc = 0
    end
  end
.include $ROOT/benches/op_checked.inc
  let vo = v(o1p) - v(o1n)
  echo "code $&c $&vo" >> dac_codes.txt
  let c = c + 1
end
.endc
.end
