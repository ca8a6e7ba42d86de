model_params: block runs of one stage that give the model its parameters (tools/model_bench.py)
* The stage is amp's blocks laid out flat (as in the loop bench) so that the core's nodes dp,
* dn, outp, outn can be reached: each carries a 1 F capacitor to a zero-volt port source,
* open at DC (the operating point is the stage's own) and a short at 10 MHz, where the port
* either drives the node (ac 1, the n side in antiphase) or holds it still (ac 0).
* The stage's inputs sit at its vcm through 50 ohm a side (source vsp, the n side mirrored);
* a second amp loads it, 1 pF and the wire estimate on every output as in the linear benches.
* The trim DAC's current passes through zero-volt ammeters into dp and dn; its code comes
* from bench sources vc0..vc5 through kit buffers (100000 to start). Comparator parked low.
* tools/model_bench.py puts the paths of $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT in.
* Prints (differential half-circuit, per side):
*   op:       vocm, vod0 (at code 100000, vid = 0)
*   Y run 1:  y11, y21 (dp driven, outp held)      Y run 2: y12, y22 (outp driven, dp held)
*   gm run:   ypair (current sunk at dp over the gates' vid, dp and outp held)
*   sweep:    model_sweep.txt (vid at the gates, vod), the closed-loop DC transfer
*   codes:    trim K I (differential current sunk at dp less dn, all 64 codes)
*   lp run:   model_lp.txt ((cip - cin) over (outp - outn), lp high, outp driven)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/amp.spice
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm dc 0 ac 0.5
esn sn vcm sp vcm -1
rsp sp inp 50
rsn sn inn 50
* stage under test: amp's blocks, the core's feedback ends strapped to its TIA inputs
xbias vdd 0 nbias pbias nref cgm_bias
xcore vdd 0 inp inn outp outn dp dn dp dn nbias pbias pcm nref amp_core
* its output common-mode loop holds the outputs at the load stage's vcm (amp's vref)
xcmfb vdd 0 outp outn vcm3 pcm nbias cmfb
xdac vdd 0 tp tn b0 b1 b2 b3 b4 b5 nref trim_dac
* lp low but in the lp run
xlp vdd 0 outp outn cip cin lps cmp_lp
vlp lps 0 dc 0
cwcp cip 0 1.2f
cwcn cin 0 1.2f
xcmp vdd 0 cip cin lo dec decb strongarm
xrep vdd 0 vcm vcm nbias pbias nref vcm_replica
xlo lo vdd 0 sg13g2_tielo
* amp's wire estimates on the same nets (cells/amp.spice, amp_wires)
xw 0 dp dn outp outn nbias pbias nref pcm vcm vcm3 lo dec b0 b1 b2 b3 b4 b5 amp_wires
* trim DAC ammeters and code
vmp dp tp 0
vmn dn tn 0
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
* ports: 1 F to a zero-volt source on each of dp, dn, outp, outn
cpdp dp pdp 1
cpdn dn pdn 1
cpop outp pop 1
cpon outn pon 1
vpdp pdp 0 dc 0 ac 0
vpdn pdn 0 dc 0 ac 0
vpop pop 0 dc 0 ac 0
vpon pon 0 dc 0 ac 0
* load: the next stage, 1 pF and the wire to it on each output
c2p outp 0 1p
c2n outn 0 1p
cw2p outp 0 6f
cw2n outn 0 6f
x3 vdd 0 outp outn o3p o3n vcm3 vcm3 lo dec3 lo lo lo lo lo hi lo amp
xhi hi vdd 0 sg13g2_tiehi
c3p o3p 0 1p
c3n o3n 0 1p
.options method=gear reltol=1e-4
* Every op whose values are read is benches/op_checked.inc: a failed operating point fails
* the run and no value of an earlier point is reused.
.control
.include $ROOT/benches/op_checked.inc
let vocm = (v(outp) + v(outn)) / 2
let vod0 = v(outp) - v(outn)
echo "p vocm $&vocm"
echo "p vod0 $&vod0"
let vv = v(vsup)
set vhi = "$&vv"
set wr_singlescale
set wr_vecnames
* gm run: dp, dn, outp, outn held; the gates driven by the source
ac lin 1 10e6 10e6
let vg = v(inp) - v(inn)
let yp = -i(vpdp) / vg
let re = real(yp)
let im = imag(yp)
echo "c ypair $&re $&im"
* Y run 1: dp driven (n side in antiphase), outp held, source quiet
alter @vsp[acmag] = 0
alter @vpdp[acmag] = 1
alter @vpdn[acmag] = 1
alter @vpdn[acphase] = 180
ac lin 1 10e6 10e6
let y11 = -i(vpdp) / v(dp)
let y21 = -i(vpop) / v(dp)
let re = real(y11)
let im = imag(y11)
echo "c y11 $&re $&im"
let re = real(y21)
let im = imag(y21)
echo "c y21 $&re $&im"
* Y run 2: outp driven, dp held
alter @vpdp[acmag] = 0
alter @vpdn[acmag] = 0
alter @vpop[acmag] = 1
alter @vpon[acmag] = 1
alter @vpon[acphase] = 180
ac lin 1 10e6 10e6
let y12 = -i(vpdp) / v(outp)
let y22 = -i(vpop) / v(outp)
let re = real(y12)
let im = imag(y12)
echo "c y12 $&re $&im"
let re = real(y22)
let im = imag(y22)
echo "c y22 $&re $&im"
* lp run: the comparator's path with lp high, behind it the StrongARM (parked) as in amp
alter vlp dc = $vhi
.include $ROOT/benches/op_checked.inc
ac dec 50 10e3 100e6
let hlp = (v(cip) - v(cin)) / (v(outp) - v(outn))
wrdata model_lp.txt hlp
alter vlp dc = 0
* the closed-loop DC transfer: vid at the gates from -0.3 to 0.3 V
dc vsp -0.15 0.15 0.5m
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
wrdata model_sweep.txt vid vod
* the trim DAC's differential current at every code, the stage closed around it. Aid, as in
* benches/trim_search.inc: these ops run at rshunt = 1 GOhm (1 nA a volt from every node to
* ground, both ammeters' nodes alike; 0.05 % of an LSB of 1.8 uA at the worst): at slow the
* op of code 41 failed gmin and source stepping at 1 TOhm and left a wrong current (11.78 uA
* between 15.06 and 18.58) that the model took as its trim table.
option rshunt=1e9
.include $ROOT/benches/op_checked.inc
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach j 0 1 2 3 4 5
    let bit = floor($k / 2^$j) - 2 * floor($k / 2^($j + 1))
    if bit > 0.5
      alter vc$j dc = $vhi
    else
      alter vc$j dc = 0
    end
  end
.include $ROOT/benches/op_checked.inc
  let it = i(vmp) - i(vmn)
  echo "trim $k $&it"
end
option rshunt=1e12
.endc
.end
