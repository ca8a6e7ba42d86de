hd3: third harmonic at 20 MHz, 0.4 Vpp differential output, 1 pF on each output
* Stage 2 is the stage under test: stage 1 drives it (and sets its input common mode),
* stage 3 loads it, every output carries 1 pF. Trim codes by the shared search. The input
* amplitude is set in this run, at this corner, from the two stages' gain at 20 MHz, so
* that the output is 0.4 Vpp differential (design review, lesser remarks). The transient
* runs 6 periods to settle and writes the last 4 whole periods of v(o2p) - v(o2n) on a
* uniform grid; tools/hd3.py takes their spectrum (hd3_dbc, out_vpp).
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0 ac 0.5 sin(0 0 20e6)
vsn sn vcm1 dc 0 ac 0.5 180 sin(0 0 20e6)
rsp sp i1p 50
rsn sn i1n 50
.include $ROOT/benches/coded_stage.inc
xs1 vdd i1p i1n o1p o1n vcm1 vcm2 coded_stage
xs2 vdd o1p o1n o2p o2n vcm2 vcm3 coded_stage
xs3 vdd o2p o2n o3p o3n vcm3 vcm3 coded_stage
.control
set stages = ( 1 2 3 )
.endc
.include $ROOT/benches/trim_search.inc
.control
ac lin 1 20e6 20e6
let hs = mag(v(o2p) - v(o2n))
let amp = 0.1 / hs
let ampn = -amp
alter @vsp[sin] = [ 0 $&amp 20e6 ]
alter @vsn[sin] = [ 0 $&ampn 20e6 ]
let ampmv = amp * 1000
echo "in_amp_mv = $&ampmv"
* 100 ps steps, 500 a period of 20 MHz: at tt, -20 C, 20, 50 and 100 ps gave -54.312,
* -54.312 and -54.318 dBc (signoff sim, schematic blocks and extracted core); 100 ps runs in
* about 0.4 of the time of 20 ps
tran 100p 500n 0 100p
linearize v(o2p) v(o2n)
let vd = v(o2p) - v(o2n)
set wr_singlescale
wrdata hd3_wave.txt vd
.endc
.end
