* coded_stage: one amp as the linear benches use it (chain, bw, hd3): its trim pins driven
* through kit buffers from bench sources vc0..vc5 (code 100000 to start; the shared trim
* search alters them as v.xsK.vcI), comparator clock parked low by a kit tie cell, 1 pF on
* each output. vcm is the stage's replica output, vref its output common-mode target (the next
* stage's vcm). Bench-side wrapper only: it adds no device to the IP.
.subckt coded_stage vdd inp inn outp outn vcm vref
xa vdd 0 inp inn outp outn vcm vref lo dec b0 b1 b2 b3 b4 b5 amp
xlo lo vdd 0 sg13g2_tielo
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
clp outp 0 1p
cln outn 0 1p
* estimated wire from this stage's output to the next stage's input, ~50 um a side
cwp outp 0 6f
cwn outn 0 6f
.ends coded_stage
