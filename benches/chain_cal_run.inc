* The transient of the chain_cal and noise_cal benches: the chain from power-up through its
* stages' calibrations to the tone. Needs .param tend, tsig (as .csparam), calibrated (the
* number of stages the bench calibrates) and settle1..settle3 (each SAR's settle strap, as
* .csparam) from the deck.
.options method=gear reltol=1e-4
* Writes chain_events.txt and chain_wave.txt (t, vi, vo1..vo3, clk, dec1..dec3, b10..b15,
* b20..b25, b30..b35) for tools/chain_cal.py.
.control
set num_threads=1
shell rm -f chain_wave.txt chain_events.txt
save v(i1p) v(i1n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(vdd) v(clk) v(rst1_n)
+ v(done1) v(done2) v(done3) v(dec1) v(dec2) v(dec3)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25)
+ v(b30) v(b31) v(b32) v(b33) v(b34) v(b35)
let tstop = tend
tran 0.1n $&tstop 0 0.2n
let vdd_end = v(vdd)[length(v(vdd)) - 1]
* events: a failed meas must not leave a value, so each starts at an impossible one
let t_sup90 = -1
let t_rst1 = -1
let t_done1 = -1
let t_done2 = -1
let t_done3 = -1
meas tran t_sup90 when v(vdd)=0.9*$&vdd_end rise=1
meas tran t_rst1 when v(rst1_n)=0.5*$&vdd_end rise=1
meas tran t_done1 when v(done1)=0.5*$&vdd_end rise=1
meas tran t_done2 when v(done2)=0.5*$&vdd_end rise=1
meas tran t_done3 when v(done3)=0.5*$&vdd_end rise=1
echo "event vdd_end $&vdd_end" >> chain_events.txt
echo "event t_sup90 $&t_sup90" >> chain_events.txt
echo "event t_rst1 $&t_rst1" >> chain_events.txt
echo "event t_done1 $&t_done1" >> chain_events.txt
echo "event t_done2 $&t_done2" >> chain_events.txt
echo "event t_done3 $&t_done3" >> chain_events.txt
let ts = tsig
echo "event t_sig $&ts" >> chain_events.txt
let ncal = calibrated
echo "event calibrated $&ncal" >> chain_events.txt
let s1 = settle1
let s2 = settle2
let s3 = settle3
echo "event settle1 $&s1" >> chain_events.txt
echo "event settle2 $&s2" >> chain_events.txt
echo "event settle3 $&s3" >> chain_events.txt
linearize v(i1p) v(i1n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(clk) v(dec1) v(dec2) v(dec3)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25)
+ v(b30) v(b31) v(b32) v(b33) v(b34) v(b35)
let vi = v(i1p) - v(i1n)
let vo1 = v(o1p) - v(o1n)
let vo2 = v(o2p) - v(o2n)
let vo3 = v(o3p) - v(o3n)
set wr_singlescale
wrdata chain_wave.txt vi vo1 vo2 vo3 v(clk) v(dec1) v(dec2) v(dec3)
+ v(b10) v(b11) v(b12) v(b13) v(b14) v(b15) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25)
+ v(b30) v(b31) v(b32) v(b33) v(b34) v(b35)
.endc
