model_noise: the stage's noise for the model's noise term (tools/model_bench.py)
* The noise bench's set-up (benches/noise.sp) through signoff's header and netlist: one stage
* with its real bias, trim code 100000 (tie cells), driven differentially by one floating
* source through 50 ohm a side (noiseless resistors: the figure is the amplifier's own noise),
* its inputs at its vcm, 1 pF and the next stage on each output. .noise with sparse matrices
* (KLU breaks .noise). tools/model_bench.py puts the paths of $SIGNOFF_HEADER,
* $SIGNOFF_NETLIST and $ROOT in. Prints:
*   p noise_vn   input-referred density at 10 MHz, V/rtHz (the model's source)
*   p onoise10   output density at 10 MHz, V/rtHz
* and writes model_noise_curve.txt: f, output density (V/rtHz) and input-referred density
* from 1 kHz to 20 GHz, 50 points a decade, which the bench integrates.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/amp.spice
.options sparse
vsup vsup 0 {vdd}
rsup vsup vdd 0.5 noisy=0
vsig sp sn dc 0 ac 1
vref sn vcm1 dc 0
rsp sp i1p 50 noisy=0
rsn sn i1n 50 noisy=0
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 lo dec1 lo lo lo lo lo hi lo amp
x2 vdd 0 o1p o1n o2p o2n vcm2 vcm2 lo dec2 lo lo lo lo lo hi lo amp
xlo lo vdd 0 sg13g2_tielo
xhi hi vdd 0 sg13g2_tiehi
c1p o1p 0 1p
c1n o1n 0 1p
c2p o2p 0 1p
c2n o2n 0 1p
.control
op
* three points, 9, 10 and 11 MHz: index 1 is 10 MHz
noise v(o1p, o1n) vsig lin 3 9e6 11e6 1
setplot noise1
let f10 = frequency[1]
if abs(f10 - 10e6) > 1
  echo "error: the noise grid missed 10 MHz"
  quit 1
end
let vn = inoise_spectrum[1]
let on10 = onoise_spectrum[1]
echo "p noise_vn $&vn"
echo "p onoise10 $&on10"
noise v(o1p, o1n) vsig dec 50 1e3 2e10 1
setplot noise3
set wr_singlescale
wrdata model_noise_curve.txt onoise_spectrum inoise_spectrum
.endc
.end
