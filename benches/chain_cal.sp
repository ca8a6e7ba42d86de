chain_cal: three stages cascaded DC-coupled, each calibrated in turn by its own SAR, then gain
* Design review F5 and R6: stage k's SAR leaves reset on stage k-1's done. The three
* searches are rtl/sar_chain.sv (three sar_cal) behind one d_cosim instance
* (benches/sar_chain_harness.inc); done1 and done2 leave through the harness's kit output
* buffers and come back in through its kit input buffers as rst2_n and rst3_n.
* Three amp stages cascaded DC-coupled and a fourth as the load, 1 pF on every output. The
* first stage's inputs sit at its own vcm (the replica output) through the source's 50 ohm a
* side, at common mode during the calibration (no source offset: what each SAR trims is
* the chain's own mismatch). The supply ramps over 10 ns through 1 ohm, as in the cal bench;
* stage 1's rst_n rises 1 us after the supply reaches 90 % (design review F8). After the
* last done (three searches, within 960 ns by F5, 1 us allowed) the inputs stay quiet for
* 2.2 us (0.2 us, then the 2 us offset window), then a 10 MHz tone of 0.2 mV peak
* differential runs for 1 us: 0.2 V peak at the third output at 60 dB, the 0.4 Vpp
* differential output swing of the specification.
* tools/chain_cal.py prints, per stage, code, done_ns, offset_pre_mv, own_offset_pre_mv,
* offset_mv, metastable and stage_gain_db, then chain_done_ns and chain_gain_db.
.param tramp=10n
.param trst={0.9*tramp + 1u}
.param tsig={0.9*tramp + 1u + 1u + 2.2u}
.param tend={0.9*tramp + 1u + 1u + 2.2u + 1u}
.csparam tend={tend}
.csparam tsig={tsig}
* all three stages are calibrated (tools/chain_cal.py measures each)
.param calibrated=3
.csparam calibrated={calibrated}
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
.include $ROOT/benches/sar_chain_harness.inc
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
* signal source: common mode until tsig, then the tone, 0.2 mV peak differential
vsp sp vcm1 dc 0 sin(0 0.1m 10e6 {tsig})
vsn sn vcm1 dc 0 sin(0 -0.1m 10e6 {tsig})
rsp sp i1p 50
rsn sn i1n 50
* the three calibrated stages, on the IP's supply
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 cmp_clk1 dec1 b10 b11 b12 b13 b14 b15 amp
x2 vdd 0 o1p o1n o2p o2n vcm2 vcm3 cmp_clk2 dec2 b20 b21 b22 b23 b24 b25 amp
x3 vdd 0 o2p o2n o3p o3n vcm3 vcm4 cmp_clk3 dec3 b30 b31 b32 b33 b34 b35 amp
* their SARs: done1 is stage 2's rst_n, done2 is stage 3's (one net each, from a buf_2
* output to a buf_1 input)
* Each stage's count of decisions a bit, N = 2**avg (rtl/sar_cal.sv), set here and only here:
* the last three lines of xsar, each stage's four straps LSB first, tied by kit tie cells on
* the IP's supply (avlo low, avhi high). Placeholders until sized from the noise at each
* stage's comparator:
*   stage 1: avg = 0  (0000, N = 1)
*   stage 2: avg = 4  (0100, N = 16)
*   stage 3: avg = 10 (1010, N = 1024)
xsar vdd 0 clk rst1_n done1 done2 dec1 dec2 dec3
+ b10 b11 b12 b13 b14 b15 done1 cmp_clk1
+ b20 b21 b22 b23 b24 b25 done2 cmp_clk2
+ b30 b31 b32 b33 b34 b35 done3 cmp_clk3
+ avlo avlo avlo avlo
+ avlo avlo avhi avlo
+ avlo avhi avlo avhi sar_chain_harness
xavlo avlo vdd 0 sg13g2_tielo
xavhi avhi vdd 0 sg13g2_tiehi
* 25 MHz bench clock, 100 ps edges, through 100 ohm; rst1_n through 1 kohm, 200 ps edge
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
rrst rst_s rst1_n 1k
* load stage at mid code, comparator parked, on a supply of its own
vsup4 vdd4 0 pwl(0 0 {tramp} {vdd})
x4 vdd4 0 o3p o3n o4p o4n vcm4 vcm4 lo dec4 lo lo lo lo lo hi amp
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
.include $ROOT/benches/chain_cal_run.inc
.end
