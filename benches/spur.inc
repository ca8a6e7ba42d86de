* spur.inc: the netlist and transient of the spur and spur_stopped benches (design review
* R12): three stages, each calibrated by its own SAR at transistor level, then the lines the
* logic's clock leaves after done. Needs .param hoststop from the deck: 0, the host's clock
* runs on; 1, the host holds it low from 1 us after stage 1's release (after the last done).
*
* Three amp stages cascaded DC-coupled and a fourth as the load (on its own supply), 1 pF on
* every output, each stage's vref on the next stage's vcm, as in the chain_cal bench; but each
* stage's SAR is the flow's gate-level netlist of rtl/sar_cal.sv as kit cells at transistor
* level (benches/sar_gl_harness.inc), on the IP's supply through 1 ohm, so that whatever of the
* logic still toggles after done draws its current from the stage's supply. Stage k's done (a
* buf_2 output) is stage k+1's rst_n (the netlist's own input cells). The first stage's inputs
* sit at its vcm through 50 ohm a side (no source offset).
*
* Supply: at DC from the start, through 1 ohm. The run starts from the operating point, whose
* bias is the settled one (at tt it converged with the bias on: nbias 0.309 V, 6.52 mA for the
* three stages and their logic), so the 1 us that design review F8 allows the bias after the
* supply's ramp has nothing to wait for: stage 1's rst_n rises 0.2 us in, after five clock
* periods with the logic held in reset. The ramp and the 1 us would add 0.8 us of clocked
* transistor-level logic to a run of over an hour; start-up from a ramp is the subject of the
* cal, chain_cal and startup benches, not of this one.
*
* Times from stage 1's release: the three searches end by about 0.8 us (1 us allowed); with
* hoststop = 1 the host's last clock pulse falls before 1 us and its source then stays low;
* the quiet window is 0.2 us after the last done (hoststop = 0) or after the first left-out
* clock edge (hoststop = 1), then two whole microseconds (tools/spur.py, by func.py's rule);
* then a 10 MHz tone of 0.2 mV peak differential for 0.6 us, whose last five periods give stage
* 1's gain and the chain's (0.2 V peak at the third output).
*
* The count of decisions a bit, N = 2**avg (rtl/sar_cal.sv): avg = 0 (N = 1) on all three
* stages, their four straps tied low by one kit tie cell on the IP's supply. ngspice's transient
* is noiseless, so one decision a bit finds the code that any count would; a larger count only
* lengthens the search (6 N clocks) and the run, and after done the logic is static whatever
* avg is, so the lines after done do not depend on it.
.param trst=0.2u
.param tclkstop={trst + 1u}
.param tsig={trst + 3.25u}
.param tend={tsig + 0.6u}
* the host's clock: pulses from 10 ns, period 40 ns; with hoststop = 1, np of them, the last
* falling (30 ns into its period) before tclkstop; with hoststop = 0, more than the run holds
.param np={hoststop > 0.5 ? floor((tclkstop - 10n) / 40n) : floor((tend - 10n) / 40n) + 2}
.param tclkoff={10n + np*40n}
.csparam tend={tend}
.csparam tsig={tsig}
.csparam tclkoff={tclkoff}
.csparam hoststop={hoststop}
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
.include $ROOT/benches/sar_gl_harness.inc
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
* signal source: common mode until tsig, then the tone, 0.2 mV peak differential
vsp sp vcm1 dc 0 sin(0 0.1m 10e6 {tsig})
vsn sn vcm1 dc 0 sin(0 -0.1m 10e6 {tsig})
rsp sp i1p 50
rsn sn i1n 50
* the three calibrated stages and their logic, on the IP's supply
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 cmp_clk1 dec1 b10 b11 b12 b13 b14 b15 avlo amp
x2 vdd 0 o1p o1n o2p o2n vcm2 vcm3 cmp_clk2 dec2 b20 b21 b22 b23 b24 b25 avlo amp
x3 vdd 0 o2p o2n o3p o3n vcm3 vcm4 cmp_clk3 dec3 b30 b31 b32 b33 b34 b35 avlo amp
xsar1 vdd 0 clk rst1_n dec1 b10 b11 b12 b13 b14 b15 done1 cmp_clk1 avlo avlo avlo avlo avlo avlo avlo avlo sar_gl_harness
xsar2 vdd 0 clk done1  dec2 b20 b21 b22 b23 b24 b25 done2 cmp_clk2 avlo avlo avlo avlo avlo avlo avlo avlo sar_gl_harness
xsar3 vdd 0 clk done2  dec3 b30 b31 b32 b33 b34 b35 done3 cmp_clk3 avlo avlo avlo avlo avlo avlo avlo avlo sar_gl_harness
* avg = 0 and settle = 0 on all three, every comparator path bypassed (lp low): straps that do
* not act after done
xavlo avlo vdd 0 sg13g2_tielo
* the host's 25 MHz clock (np pulses), 100 ps edges, through 100 ohm, to the three SARs'
* clock pins; rst1_n through 1 kohm, 200 ps edge
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n {np})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
rrst rst_s rst1_n 1k
* load stage at mid code, comparator parked, on a supply of its own
vsup4 vdd4 0 dc {vdd}
x4 vdd4 0 o3p o3n o4p o4n vcm4 vcm4 lo dec4 lo lo lo lo lo hi lo amp
xlo lo vdd4 0 sg13g2_tielo
xhi hi vdd4 0 sg13g2_tiehi
c1p o1p 0 1p
c1n o1n 0 1p
c2p o2p 0 1p
c2n o2n 0 1p
c3p o3p 0 1p
c3n o3n 0 1p
c4p o4p 0 1p
c4n o4n 0 1p
.options method=gear reltol=1e-4
* KLU: a fifth less time than Sparse on the gate-level SAR's transistors (200 ns of one SAR
* of 381 cells alone: 118 s against 153 s); this deck has no .noise, which KLU breaks
.options klu
* Writes spur_events.txt and spur_wave.txt (t, vi, vo1, vo3, clk, dec1..dec3, b10..b15,
* b20..b25, b30..b35) for tools/spur.py.
.control
set num_threads=1
shell rm -f spur_wave.txt spur_events.txt
save v(i1p) v(i1n) v(o1p) v(o1n) v(o3p) v(o3n) v(vdd) v(clk) v(rst1_n)
+ v(done1) v(done2) v(done3) v(dec1) v(dec2) v(dec3)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25)
+ v(b30) v(b31) v(b32) v(b33) v(b34) v(b35)
let tstop = tend
tran 0.1n $&tstop 0 0.2n
let vdd_end = v(vdd)[length(v(vdd)) - 1]
* events: a failed meas must not leave a value, so each starts at an impossible one
let t_rst1 = -1
let t_done1 = -1
let t_done2 = -1
let t_done3 = -1
meas tran t_rst1 when v(rst1_n)=0.5*$&vdd_end rise=1
meas tran t_done1 when v(done1)=0.5*$&vdd_end rise=1
meas tran t_done2 when v(done2)=0.5*$&vdd_end rise=1
meas tran t_done3 when v(done3)=0.5*$&vdd_end rise=1
echo "event vdd_end $&vdd_end" >> spur_events.txt
echo "event t_rst1 $&t_rst1" >> spur_events.txt
echo "event t_done1 $&t_done1" >> spur_events.txt
echo "event t_done2 $&t_done2" >> spur_events.txt
echo "event t_done3 $&t_done3" >> spur_events.txt
let tco = tclkoff
echo "event t_clkoff $&tco" >> spur_events.txt
let hs = hoststop
echo "event hoststop $&hs" >> spur_events.txt
let ts = tsig
echo "event t_sig $&ts" >> spur_events.txt
linearize v(i1p) v(i1n) v(o1p) v(o1n) v(o3p) v(o3n) v(clk) v(dec1) v(dec2) v(dec3)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25)
+ v(b30) v(b31) v(b32) v(b33) v(b34) v(b35)
let vi = v(i1p) - v(i1n)
let vo1 = v(o1p) - v(o1n)
let vo3 = v(o3p) - v(o3n)
set wr_singlescale
wrdata spur_wave.txt vi vo1 vo3 v(clk) v(dec1) v(dec2) v(dec3)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25)
+ v(b30) v(b31) v(b32) v(b33) v(b34) v(b35)
.endc
