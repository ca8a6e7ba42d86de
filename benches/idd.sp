idd: mean supply current of one stage with its bias, DAC, comparator and SAR, after done
* The stage and SAR of func (benches/stage_sar.inc): supply ramp 10 ns, inputs at common
* mode, the 25 MHz bench clock running throughout. The load stage has a supply of its own
* and is not counted. idd_ma: mean current from the supply source over 1 us, from 0.2 us
* after done (the SAR has then gated its own clock and the comparator's, design review F6).
.param tramp=10n
.param vos=0
* the func bench's windows: the tone would start 2.6 us after reset release, after this run ends
.param tquiet=2.2u ttone=1u
.include $ROOT/benches/stage_sar.inc
.control
save v(done) v(vdd) i(vsup)
let tstop = trst + 2e-6
tran 0.1n $&tstop 0 0.2n
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let t_done = -1
meas tran t_done when v(done)=0.5*$&vdd_end rise=1
let t0 = t_done + 0.2e-6
let t1 = t_done + 1.2e-6
if t1 > tstop
  echo "error: done too late for the window"
  quit 1
end
meas tran iavg avg i(vsup) from=$&t0 to=$&t1
let idd = -iavg * 1000
echo "idd_ma = $&idd"
.endc
.end
