model_bw: the transistors' -3 dB bandwidth that the model is held to (tools/model_bench.py)
* The bw bench's set-up (benches/bw.sp) as a run of its own, through signoff's header and
* netlist: stage 2 is the stage under test, stage 1 drives it, stage 3 loads it, every output
* carries 1 pF and the wire estimate (coded_stage); stage 1's inputs sit at its vcm through
* 50 ohm a side; codes set by the shared trim search; comparator clocks parked low.
* A figure the model's parameters were not fitted to (they are Y-parameters at 10 MHz).
* Prints "p f3db_mhz", where |v(o2)/v(o1)| falls 3 dB below its 10 MHz value, and
* "p gain10_db". tools/model_bench.py puts the paths of $SIGNOFF_HEADER, $SIGNOFF_NETLIST
* and $ROOT in.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/amp.spice
.include $ROOT/benches/coded_stage.inc
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0 ac 0.5
vsn sn vcm1 dc 0 ac 0.5 180
rsp sp i1p 50
rsn sn i1n 50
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
echo "p f3db_mhz $&f3m"
echo "p gain10_db $&h10"
.endc
.end
