sar_smoke: sar_cal through d_cosim in ngspice, three searches against a fixed threshold
* Test deck, run by `make sar-smoke` in plain ngspice (not a signoff bench).
* The comparator is test stimulus, not IP: a B-source says code > N, an
* XSPICE flop takes it at the rising edge of cmp_clk plus 5 ns (the StrongARM's
* decision) and holds it (its SR latch), and a resistor feeds dec. The search
* must end at code = N.
* Three searches, each started by its own rst_n release, at three phases of
* the clock: N = 0 (release 113 ns), 37 (1133 ns, 3 ns after a rising edge),
* 63 (2149 ns, mid low half). 37 = 100101 is not its own bit reverse, so a
* swapped bus order fails.
* ngspice's control language reads '>' as a redirection: compare with gt.
* Checks, each search: final code, done within 8 clocks (320 ns) of the
* release, cmp_clk parked low after done, code stable after done.
* Prints sar_smoke.* figures and sar_smoke.result = 1 when all pass.

.param vdd=1.2
.temp 27
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* The harness as signoff reads it: make sar-smoke writes the project's root
* for $ROOT into a copy (ngspice expands $ROOT from the environment in
* .include paths, but not inside d_cosim's strings).
.include $ROOT/build/sar-smoke/sar_harness.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

* 25 MHz clock, 100 ps edges, rising edges at 10 ns + k 40 ns, 100 Ohm source.
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rclk clk_s clk 100

* rst_n: low at start, released at 113 ns, 1133 ns, 2149 ns; low again at 1 us
* and 2 us (a new calibration from done = 1). 1 kOhm source, 200 ps edges.
vrst rst_s 0 pwl(0 0 113n 0 113.2n {vdd} 1000n {vdd} 1000.2n 0
+ 1133n 0 1133.2n {vdd} 2000n {vdd} 2000.2n 0 2149n 0 2149.2n {vdd})
rrst rst_s rst_n 1k

* Threshold N of each search (in code units), changed while rst_n is low.
vn nref 0 pwl(0 0 1050n 0 1051n 37 2050n 37 2051n 63)

* avg = 0 (one decision a bit) and settle = 0: the straps tied low by a kit tie cell.
xsar vdd vss clk rst_n dec b0 b1 b2 b3 b4 b5 done cmp_clk avlo avlo avlo avlo
+ avlo avlo avlo avlo sar_harness
xavlo avlo vdd vss sg13g2_tielo

* Test comparator (behavioural, stimulus only).
bcode code 0 v = u(v(b0)-0.5*{vdd}) + 2*u(v(b1)-0.5*{vdd}) + 4*u(v(b2)-0.5*{vdd})
+ + 8*u(v(b3)-0.5*{vdd}) + 16*u(v(b4)-0.5*{vdd}) + 32*u(v(b5)-0.5*{vdd})
bcmp cmp_raw 0 v = v(code) > v(nref) + 0.5 ? {vdd} : 0
acmpin [cmp_raw cmp_clk] [d_raw d_cclk] tb_in
.model tb_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aff d_raw d_cclk null null d_dec null tb_ff
.model tb_ff d_dff clk_delay=5n set_delay=1n reset_delay=1n ic=0 rise_delay=100p fall_delay=100p
adecout [d_dec] [dec_s] tb_out
.model tb_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
rdec dec_s dec 1k

.control
save v(rst_n) v(done) v(cmp_clk) v(code) v(dec)
tran 50p 3u
* A failed meas leaves its old value: start each at a failing one.
let td1 = 1
let td2 = 1
let td3 = 1
let code1 = -9
let code2 = -9
let code3 = -9
let cmp1 = 9
let cmp2 = 9
let cmp3 = 9
let cmin1 = -9
let cmin2 = -9
let cmin3 = -9
let cmax1 = 9
let cmax2 = 9
let cmax3 = 9
let fails = 0

* Search 1: N = 0, release 113 ns
meas tran td1 when v(done)=0.6 rise=1 from=113n to=1000n
meas tran code1 find v(code) at=950n
meas tran cmp1 max v(cmp_clk) from=500n to=990n
meas tran cmin1 min v(code) from=500n to=990n
meas tran cmax1 max v(code) from=500n to=990n
* Search 2: N = 37, release 1133 ns
meas tran td2 when v(done)=0.6 rise=1 from=1133n to=2000n
meas tran code2 find v(code) at=1950n
meas tran cmp2 max v(cmp_clk) from=1520n to=1990n
meas tran cmin2 min v(code) from=1520n to=1990n
meas tran cmax2 max v(code) from=1520n to=1990n
* Search 3: N = 63, release 2149 ns
meas tran td3 when v(done)=0.6 rise=1 from=2149n to=3000n
meas tran code3 find v(code) at=2950n
meas tran cmp3 max v(cmp_clk) from=2540n to=2990n
meas tran cmin3 min v(code) from=2540n to=2990n
meas tran cmax3 max v(code) from=2540n to=2990n

let done1_ns = (td1 - 113n) * 1e9
let done2_ns = (td2 - 1133n) * 1e9
let done3_ns = (td3 - 2149n) * 1e9
let fails = fails + (abs(code1 - 0) gt 0.5) + (abs(code2 - 37) gt 0.5) + (abs(code3 - 63) gt 0.5)
let fails = fails + (done1_ns gt 320) + (done2_ns gt 320) + (done3_ns gt 320)
let fails = fails + (cmp1 gt 0.1) + (cmp2 gt 0.1) + (cmp3 gt 0.1)
let fails = fails + (cmax1 - cmin1 gt 0.5) + (cmax2 - cmin2 gt 0.5) + (cmax3 - cmin3 gt 0.5)
echo "sar_smoke.code_n0 = $&code1"
echo "sar_smoke.code_n37 = $&code2"
echo "sar_smoke.code_n63 = $&code3"
echo "sar_smoke.done_ns_1 = $&done1_ns"
echo "sar_smoke.done_ns_2 = $&done2_ns"
echo "sar_smoke.done_ns_3 = $&done3_ns"
echo "sar_smoke.cmp_clk_after_done_max_v = $&cmp1 $&cmp2 $&cmp3"
echo "sar_smoke.fails = $&fails"
if fails = 0
  echo "sar_smoke.result = 1"
else
  echo "sar_smoke.result = 0"
end
.endc
.end
