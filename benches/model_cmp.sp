model_cmp: the StrongARM's decision time for the model (tools/model_bench.py)
* The comparator alone at the stage's output common mode (vcmo, from the parameter runs),
* its inputs through 300 ohm a side (the stage's output), a square of +-1 mV that changes
* sign every clock; the clock from a kit buffer, evaluation while high; a kit buffer and
* 5 fF of wire on each output (its real load). Prints "p cmp_delay_ns" (the slower of the two
* edges from the clock's mid-swing to the deciding output's mid-swing).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcmo=0.6 tper=40n t0=100n asq=1m
vdd vdd 0 {vdd}
vcp cmp 0 {vcmo}
vsp srcp cmp pulse({-asq/2} {asq/2} {t0+tper/2} 1n 1n {tper-1n} {2*tper})
vsn srcn cmp pulse({asq/2} {-asq/2} {t0+tper/2} 1n 1n {tper-1n} {2*tper})
rsp srcp inp 300
rsn srcn inn 300
vck ck0 0 pulse(0 {vdd} {t0-0.1n} 0.2n 0.2n {tper/2-0.2n} {tper})
rck ck0 cki 100
xckb clk cki vdd 0 sg13g2_buf_2
xdut vdd 0 inp inn clk outp outn strongarm
xbp yp outp vdd 0 sg13g2_buf_1
xbn yn outn vdd 0 sg13g2_buf_1
cwp outp 0 5f
cwn outn 0 5f
.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(clk) v(vdd)
tran 0.1n 200n
meas tran vsup find v(vdd) at=50n
let vh = vsup / 2
* edge 2 (t0 + tper) sees +1 mV (outp rises), edge 3 sees -1 mV (outn rises)
let tw1 = 100n + 40n - 2n
let tw2 = 100n + 80n - 2n
meas tran tdr trig v(clk) val=$&vh td=$&tw1 rise=1 targ v(outp) val=$&vh td=$&tw1 rise=1
meas tran tdf trig v(clk) val=$&vh td=$&tw2 rise=1 targ v(outn) val=$&vh td=$&tw2 rise=1
let dns = 1e9 * max(tdr, tdf)
echo "p cmp_delay_ns $&dns"
.endc
.end
