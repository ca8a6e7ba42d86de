noise: input-referred noise density at 10 MHz, .noise, differential drive
* One stage with its real bias, the trim DAC at mid code (100000, tie cells), driven
* differentially by one floating source through 50 ohm a side (the source's resistors are
* noiseless: the figure is the amplifier's own noise), input common mode from its vcm,
* 1 pF and the next stage on each output.
* Figure: vn_nv (input-referred at 10 MHz, nV/rtHz). The feedback resistors' share of the
* output noise (that rppd makes noise at all) was printed once from device names on the
* schematic and is recorded in docs/design.md; the drawn core's extraction renames devices.
.options sparse
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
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
let vnn = inoise_spectrum[1] * 1e9
echo "vn_nv = $&vnn"
* the density from 100 kHz to 1 GHz for the datasheet's curve (noise_curve.txt: f, V/rtHz
* at the input)
noise v(o1p, o1n) vsig dec 10 1e5 1e9 1
setplot noise3
set wr_singlescale
wrdata noise_curve.txt inoise_spectrum
.endc
.end
