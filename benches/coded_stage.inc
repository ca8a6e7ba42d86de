* coded_stage: one amp as the linear benches use it (chain, bw, hd3): its trim pins driven
* through kit buffers from bench sources vc0..vc5, comparator clock parked low, 1 pF on each
* output (benches/code_pins.inc). vcm is the stage's replica output, vref its output
* common-mode target (the next stage's vcm). Bench-side wrapper only: it adds no device to the IP.
.subckt coded_stage vdd inp inn outp outn vcm vref
xa vdd 0 inp inn outp outn vcm vref lo dec b0 b1 b2 b3 b4 b5 lo amp
.include $ROOT/benches/code_pins.inc
.ends coded_stage
