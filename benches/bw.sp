bw: -3 dB bandwidth of one stage driven by the stage before it, 1 pF on each output
* Stage 2 is the stage under test: stage 1 drives it, stage 3 loads it, and every output
* carries 1 pF. Stage 1's inputs sit at its vcm through the source's 50 ohm a side. Trim
* codes come through kit buffers and are set by the shared search; comparator clocks are
* parked low. f3db_mhz: where |v(o2)/v(o1)| falls 3 dB below its 10 MHz value.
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
xs3 vdd o2p o2n o3p o3n vcm3 vcm3 coded_stage
.control
set stages = ( 1 2 3 )
.endc
.include $ROOT/benches/trim_search.inc
.control
ac dec 40 1e6 5e9
let h = db((v(o2p) - v(o2n)) / (v(o1p) - v(o1n)))
meas ac h10 find h at=10e6
let h3 = h10 - 3
meas ac f3 when h=h3 fall=1 from=10e6 to=5e9
let f3m = f3 / 1e6
echo "f3db_mhz = $&f3m"
echo "gain10_db = $&h10"
* the curve for the datasheet (bw_curve.txt: f, gain in dB, phase in degrees)
let ph = cph((v(o2p) - v(o2n)) / (v(o1p) - v(o1n))) * 180 / pi
set wr_singlescale
wrdata bw_curve.txt h ph
.endc
.end
