* One stage with its SAR, from power-up: the netlist shared by the func and cal benches.
* Needs .param tramp (supply ramp), vos (source offset), tquiet (from 0.4 us after reset release
* to the tone) and ttone (the tone's length) from the deck.
* One amp with its SAR (rtl/sar_cal.sv through d_cosim and kit cells) and a second stage
* as its load, 1 pF on every output. The supply ramps from 0 V over tramp through 1 ohm;
* rst_n rises at the earliest allowed instant, 1 us after the supply reaches 90 % (design
* review F8). The inputs sit at the stage's vcm through 50 ohm a side. After done the
* inputs stay quiet (spur and offset window, design review F6), then a 10 MHz tone runs.
* No noise is put in (ngspice's devices are silent in a transient): a single stage decides on
* its own noise alone, 0.08 mV rms referred to its input at its comparator at slow (the model's
* noise term, docs/design.md, section 12.2), a sixth of the 0.5 mV LSB, so one decision a bit
* finds the code with or without it; the noise_cal bench puts noise in where it decides.
.param trst={0.9*tramp + 1u}
.param tsig={0.9*tramp + 1u + 0.4u + tquiet}
.param tend={0.9*tramp + 1u + 0.4u + tquiet + ttone}
.csparam tend={tend}
.csparam tsig={tsig}
.csparam trst={trst}
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
.include $ROOT/benches/sar_harness.inc
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
* signal source: a DC differential offset vos (0 where the inputs sit at common mode), then
* the tone, 10 mV peak differential
vsp sp vcm1 dc {vos/2} sin({vos/2} 5m 10e6 {tsig})
vsn sn vcm1 dc {-vos/2} sin({-vos/2} -5m 10e6 {tsig})
rsp sp i1p 50
rsn sn i1n 50
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 cmp_clk dec b0 b1 b2 b3 b4 b5 avlo amp
* one decision a bit, no settling clocks, the comparator path bypassed: straps on a tie cell
xsar vdd 0 clk rst_n dec b0 b1 b2 b3 b4 b5 done cmp_clk avlo avlo avlo avlo
+ avlo avlo avlo avlo sar_harness
xavlo avlo vdd 0 sg13g2_tielo
* 25 MHz bench clock, 100 ps edges, through 100 ohm; rst_n through 1 kohm, 200 ps edge
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
rrst rst_s rst_n 1k
* load stage, on a supply of its own so that the IP's supply current and spurs are its own
vsup2 vdd2 0 pwl(0 0 {tramp} {vdd})
x2 vdd2 0 o1p o1n o2p o2n vcm2 vcm2 lo dec2 lo lo lo lo lo hi lo amp
xlo lo vdd2 0 sg13g2_tielo
xhi hi vdd2 0 sg13g2_tiehi
c1p o1p 0 1p
c1n o1n 0 1p
c2p o2p 0 1p
c2n o2n 0 1p
.options method=gear reltol=1e-4
