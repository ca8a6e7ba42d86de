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
* last done (the three searches, tcal below) the inputs stay quiet for 2.2 us (0.2 us, then
* the 2 us offset window), then a 10 MHz tone of 0.2 mV peak differential runs for 1 us:
* 0.2 V peak at the third output at 60 dB, the 0.4 Vpp differential output swing of the
* specification.
* Straps (the design notes, section 13.4): a chain ties lp 0 / 1 / 1, settle 0 / 10 / 10 and
* avg 0 / 0 / 8. Here stages 1 and 2 are strapped as the chain is; stage 3 counts one decision
* a bit after its settling clocks, since its 256 would make this transient 64 us long.
* ngspice's devices are silent in a transient, so in this run one decision finds the code
* that 256 find (the noise that needs them is shown on the model over 200 seeds and, for
* stage 2, on transistors by the noise_cal bench).
* tools/chain_cal.py prints, per stage, code, done_ns, offset_pre_mv, own_offset_pre_mv,
* offset_mv, metastable and stage_gain_db, then chain_done_ns and chain_gain_db.
.param tramp=10n
.param avg1=0 avg2=0 avg3=0
.param set1=0 set2=10 set3=10
* each search ends at rising edge 1 + 6 (S + N) after its release, one period of slack each
.param tcal={40n * (3 + 6 * (set1 + set2 + set3 + pow(2, avg1) + pow(2, avg2) + pow(2, avg3)) + 3)}
.param trst={0.9*tramp + 1u}
.param tsig={trst + tcal + 2.2u}
.param tend={tsig + 1u}
.func strap(n, k) {vdd * (floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1)))}
.csparam tend={tend}
.csparam tsig={tsig}
* all three stages are calibrated (tools/chain_cal.py measures each)
.param calibrated=3
.csparam calibrated={calibrated}
.csparam settle1={set1}
.csparam settle2={set2}
.csparam settle3={set3}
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
* the three calibrated stages, on the IP's supply; stages 2 and 3 on the band-limited path
xlo1 lo1 vdd 0 sg13g2_tielo
xhi1 hi1 vdd 0 sg13g2_tiehi
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 cmp_clk1 dec1 b10 b11 b12 b13 b14 b15 lo1 amp
x2 vdd 0 o1p o1n o2p o2n vcm2 vcm3 cmp_clk2 dec2 b20 b21 b22 b23 b24 b25 hi1 amp
x3 vdd 0 o2p o2n o3p o3n vcm3 vcm4 cmp_clk3 dec3 b30 b31 b32 b33 b34 b35 hi1 amp
* their SARs: done1 is stage 2's rst_n, done2 is stage 3's (one net each, from a buf_2
* output to a buf_1 input)
* Each stage's straps (avg, then settle, LSB first, the last six lines of xsar): from bench
* sources into the harness's kit input buffers, in binary from the parameters above
xsar vdd 0 clk rst1_n done1 done2 dec1 dec2 dec3
+ b10 b11 b12 b13 b14 b15 done1 cmp_clk1
+ b20 b21 b22 b23 b24 b25 done2 cmp_clk2
+ b30 b31 b32 b33 b34 b35 done3 cmp_clk3
+ av10 av11 av12 av13
+ av20 av21 av22 av23
+ av30 av31 av32 av33
+ se10 se11 se12 se13
+ se20 se21 se22 se23
+ se30 se31 se32 se33 sar_chain_harness
vav10 av10 0 {strap(avg1, 0)}
vav11 av11 0 {strap(avg1, 1)}
vav12 av12 0 {strap(avg1, 2)}
vav13 av13 0 {strap(avg1, 3)}
vav20 av20 0 {strap(avg2, 0)}
vav21 av21 0 {strap(avg2, 1)}
vav22 av22 0 {strap(avg2, 2)}
vav23 av23 0 {strap(avg2, 3)}
vav30 av30 0 {strap(avg3, 0)}
vav31 av31 0 {strap(avg3, 1)}
vav32 av32 0 {strap(avg3, 2)}
vav33 av33 0 {strap(avg3, 3)}
vse10 se10 0 {strap(set1, 0)}
vse11 se11 0 {strap(set1, 1)}
vse12 se12 0 {strap(set1, 2)}
vse13 se13 0 {strap(set1, 3)}
vse20 se20 0 {strap(set2, 0)}
vse21 se21 0 {strap(set2, 1)}
vse22 se22 0 {strap(set2, 2)}
vse23 se23 0 {strap(set2, 3)}
vse30 se30 0 {strap(set3, 0)}
vse31 se31 0 {strap(set3, 1)}
vse32 se32 0 {strap(set3, 2)}
vse33 se33 0 {strap(set3, 3)}
* 25 MHz bench clock, 100 ps edges, through 100 ohm; rst1_n through 1 kohm, 200 ps edge
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
rrst rst_s rst1_n 1k
* load stage at mid code, comparator parked, on a supply of its own
vsup4 vdd4 0 pwl(0 0 {tramp} {vdd})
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
.include $ROOT/benches/chain_cal_run.inc
.end
