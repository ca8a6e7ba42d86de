model_gain: the transistor gain at 10 MHz that the model is held to (tools/model_bench.py)
* A run of its own, apart from the parameter runs: one amp as the product has it (coded_stage:
* code 100000 through kit buffers, comparator parked, 1 pF and the wire on each output), its
* inputs at its vcm through 50 ohm a side, a second stage as its load. Prints "p gain_db", the
* differential gain from the stage's input pins to its outputs at 10 MHz (the model's input
* is the pins' voltage too).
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
xs2 vdd o1p o1n o2p o2n vcm2 vcm2 coded_stage
.options method=gear reltol=1e-4
.control
op
ac lin 1 10e6 10e6
let g = db((v(o1p) - v(o1n)) / (v(i1p) - v(i1n)))
echo "p gain_db $&g"
.endc
.end
