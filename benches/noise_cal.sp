noise_cal: a stage fed through a stage, calibrated by its counted search with seeded noise at the chain's input
* Design review R9. ngspice's devices are silent in a transient, so the noise that the chain's
* calibration decides on is put in by hand where it dominates: stage 1's input-referred noise,
* at stage 1's input, as two independent seeded Gaussian sources (trrandom, one a side) in
* series with the signal source. Stage 2's comparator then sees it through stage 1, ~0.8 mV
* rms referred to stage 2's input against its 0.5 mV LSB (stage 2's own noise referred to its
* input is ten times smaller and is left out; the noise at stage 1's own comparator is
* 0.1 mV rms at its input).
* Size: the noise bench's vn at 10 MHz at slow -20 C, 5.056 nV/rtHz differential (signoff sim
* noise --corner slow, extracted core), taken as white. Each side holds a new Gaussian value
* every TS = 0.2 ns, whose one-sided density at low frequency is 2 sigma^2 TS: the difference
* of the two sides has 4 sigma^2 TS = vn^2, so sigma = vn / (2 sqrt(TS)) = 178.8 uV a side
* (flat within 0.3 % to the stage's 220 MHz). nscale scales it (0: the same run without
* noise, whose codes are the right ones to compare with). Seed: ngspice's random generator,
* seeded by signoff's .option seed of the run (seed 1 for the nominal devices).
* Stages 1 and 2 are calibrated in sequence by their SARs (rtl/sar_chain.sv through one
* d_cosim instance; stage 3's SAR is held in reset), stage 3 is stage 2's load at its reset
* code; stage 1 counts one decision a bit, stage 2 N2 = 2**avg2 after set2 settling clocks,
* its comparator path band-limited when lp2 = 1 (the straps from bench sources, avg2 and set2
* through the harness's kit input buffers). Otherwise as the chain_cal bench: supply
* ramp over 10 ns through 1 ohm, stage 1's rst_n 1 us after the supply reaches 90 %, the
* offsets in a quiet window after stage 2's done, then a 10 MHz tone of 0.2 mV peak.
* tools/chain_cal.py prints each calibrated stage's code, offsets, decisions_per_bit,
* split_bits (bits whose decisions the noise flipped) and positive (each bit's count).
.param tramp=10n
.param avg2=0
.param set2=10
.param lp2=1
.param nscale=1
.param ts_noise=0.2n
.param sig_noise={nscale * 5.056e-9 / (2 * sqrt(ts_noise))}
* stage 2 is done 40 ns (1 + 6 N2) after stage 1's done (at most one more period); then 0.2 us
* and the 1 us offset window, then 0.6 us of tone
.param trst={0.9*tramp + 1u}
.param tcal={280n + 40n * (2 + 6 * (set2 + pow(2, avg2)))}
.param tsig={trst + tcal + 1.2u}
.param tend={tsig + 0.6u}
.csparam tend={tend}
.csparam tsig={tsig}
.param calibrated=2
.csparam calibrated={calibrated}
.csparam settle1=0
.csparam settle2={set2}
.csparam settle3=0
.func strap(n, k) {vdd * (floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1)))}
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
.include $ROOT/benches/sar_chain_harness.inc
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 1
* signal source: common mode until tsig, then the tone, 0.2 mV peak differential; the noise
* in series, a new value every ts_noise
vsp sp vcm1 dc 0 sin(0 0.1m 10e6 {tsig})
vsn sn vcm1 dc 0 sin(0 -0.1m 10e6 {tsig})
vnp spn sp dc 0 trrandom(2 {ts_noise} 0 {sig_noise} 0)
vnn snn sn dc 0 trrandom(2 {ts_noise} 0 {sig_noise} 0)
rsp spn i1p 50
rsn snn i1n 50
* the two calibrated stages, on the IP's supply; stage 2 ties its vref to the load's vcm
x1 vdd 0 i1p i1n o1p o1n vcm1 vcm2 cmp_clk1 dec1 b10 b11 b12 b13 b14 b15 lo amp
x2 vdd 0 o1p o1n o2p o2n vcm2 vcm3 cmp_clk2 dec2 b20 b21 b22 b23 b24 b25 lp2s amp
* their SARs: done1 is stage 2's rst_n; stage 3's SAR stays in reset (rst3_n low), its
* outputs b30..b35, done3 and cmp_clk3 drive nothing
xsar vdd 0 clk rst1_n done1 lo dec1 dec2 lo
+ b10 b11 b12 b13 b14 b15 done1 cmp_clk1
+ b20 b21 b22 b23 b24 b25 done2 cmp_clk2
+ b30 b31 b32 b33 b34 b35 done3 cmp_clk3
+ lo lo lo lo
+ av20 av21 av22 av23
+ lo lo lo lo
+ lo lo lo lo
+ se20 se21 se22 se23
+ lo lo lo lo sar_chain_harness
* stage 2's straps, LSB first: avg2 in binary, from bench sources into the harness's buffers
vav20 av20 0 {strap(avg2, 0)}
vav21 av21 0 {strap(avg2, 1)}
vav22 av22 0 {strap(avg2, 2)}
vav23 av23 0 {strap(avg2, 3)}
vse20 se20 0 {strap(set2, 0)}
vse21 se21 0 {strap(set2, 1)}
vse22 se22 0 {strap(set2, 2)}
vse23 se23 0 {strap(set2, 3)}
xlo lo vdd 0 sg13g2_tielo
* stage 2's comparator path: band-limited with lp2 = 1, bypassed with 0
vlp2 lp2s 0 {lp2 * vdd}
* 25 MHz bench clock, 100 ps edges, through 100 ohm; rst1_n through 1 kohm, 200 ps edge
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vdd})
rrst rst_s rst1_n 1k
* stage 2's load: a stage at its reset code, comparator parked, on a supply of its own
vsup3 vdd3 0 pwl(0 0 {tramp} {vdd})
x3 vdd3 0 o2p o2n o3p o3n vcm3 vcm3 lo3 dec3 lo3 lo3 lo3 lo3 lo3 hi3 lo3 amp
xlo3 lo3 vdd3 0 sg13g2_tielo
xhi3 hi3 vdd3 0 sg13g2_tiehi
c1p o1p 0 1p
c1n o1n 0 1p
c2p o2p 0 1p
c2n o2n 0 1p
c3p o3p 0 1p
c3n o3n 0 1p
.include $ROOT/benches/chain_cal_run.inc
.end
