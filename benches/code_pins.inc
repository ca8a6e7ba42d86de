* code_pins: the body shared by the linear benches' stage wrappers (coded_stage, and the margins
* bench's own): included inside a .subckt whose stage instance xa takes lo as its comparator
* clock and b0..b5 as its trim pins. The trim pins come through kit buffers from bench sources
* vc0..vc5 (code 100000 to start; the shared trim search alters them as v.xsK.vcI), the
* comparator clock is parked low by a kit tie cell, 1 pF sits on each output. Bench side only:
* it adds no device to the IP.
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
