comp: StrongARM input offset from a slow differential ramp, up and down; decision time at 1 mV
* One run is one mismatch sample. Figures:
*   offset_mv   input difference v(inp)-v(inn) at which the decision changes, mean of the
*               up-ramp and down-ramp thresholds (each the midpoint of the two clocks around it)
*   hyst_mv     up-ramp threshold minus down-ramp threshold
*   decide_ns   clk rising (50 %) to the output crossing 50 %, input 1 mV beyond the offset,
*               the slower of a rising and a falling decision
*   start_outp  v(outp)/vdd after the supply ramp, before the first clock (defined state: 0)
*   meta_count  sampled decisions with outp between 0.3 and 0.7 vdd, or outp not the
*               complement of outn (must be 0)
*   iq_na       mean supply current of the comparator parked in precharge (300 to 390 ns)
*   kick_mv     largest differential departure of the pins from the sources behind rs
*   kickcm_mv   the same in common mode (kickback into the amplifier's output, without its 1 pF)
*   vcm_v       the input common mode: the stage's output common mode at the corner
* Supply: ramps from 0 to {vdd} in 100 ns; the clock starts at 400 ns.
* Inputs: common mode vcm through rs on each side (the amplifier's output); ramp -20 mV to
* +20 mV over 100 clocks (0.4 mV a clock) and back. vcm is the stage's output common mode:
* the next pair's vcm, which a stage's loop holds its outputs at, from the reference and
* replica on a supply of their own (an operating point first).
* Clock: 25 MHz pulse through 100 Ohm into a kit sg13g2_buf_2 on the supply that drives clk.
* Loads: outp and outn each drive one sg13g2_buf_1 input plus 5 fF of wiring.
* No noise is put in: the bench measures the threshold that mismatch sets; the comparator's own
* noise (which would blur the threshold) is not characterised.

.param vcm=0.65 rs=300
.param tper=40n t0=400n nramp=100 vstep=0.4m
* vofs = a quarter step, so that no clock samples exactly zero at a corner without mismatch
.param aramp=1 asq=0 vofs=0.1m

* supplies: the comparator has its own source so that its current is read alone
Vdd vdd 0 PWL(0 0 100n {vdd})
Vdda vdda 0 PWL(0 0 100n {vdd})

* differential input: common mode + ramp (aramp) + square of +-asq about vofs (for timing)
Vcp cmp 0 {vcm}
Vrp rp cmp PWL(0 {-aramp*nramp*vstep/4} {t0} {-aramp*nramp*vstep/4}
+ {t0+nramp*tper} {aramp*nramp*vstep/4} {t0+2*nramp*tper} {-aramp*nramp*vstep/4})
Vsp srcp rp PULSE({vofs/2-asq/2} {vofs/2+asq/2} {t0+tper/2} 1n 1n {tper-1n} {2*tper})
Rsp srcp inp {rs}
Vcn cmn 0 {vcm}
Vrn rn cmn PWL(0 {aramp*nramp*vstep/4} {t0} {aramp*nramp*vstep/4}
+ {t0+nramp*tper} {-aramp*nramp*vstep/4} {t0+2*nramp*tper} {aramp*nramp*vstep/4})
Vsn srcn rn PULSE({-vofs/2+asq/2} {-vofs/2-asq/2} {t0+tper/2} 1n 1n {tper-1n} {2*tper})
Rsn srcn inn {rs}

* clock: real edges from a kit buffer, evaluation while clk is high
Vck ck0 0 PULSE(0 {vdd} {t0-0.1n} 0.2n 0.2n {tper/2-0.2n} {tper})
Rck ck0 cki 100
Xckb clk cki vdd 0 sg13g2_buf_2

Xdut vdda 0 inp inn clk outp outn strongarm

* the next pair's vcm
Vdr vdr 0 {vdd}
Xbias vdr 0 nbias pbias nref cgm_bias
Xrep vdr 0 vcmr vcmr nbias pbias nref vcm_replica

* real next stage on each output
Xbp yp outp vdd 0 sg13g2_buf_1
Xbn yn outn vdd 0 sg13g2_buf_1
Cwp outp 0 5f
Cwn outn 0 5f
Cyp yp 0 2f
Cyn yn 0 2f

.options method=gear reltol=1e-4

.control
op
let vcm_v = v(vcmr)
echo "vcm_v = $&vcm_v"
alterparam vcm=$&vcm_v
reset
save v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn) v(clk) v(vdd) i(vdda)
tran 0.1n 8.48u
let vdi = v(inp) - v(inn)
meas tran vsup find v(vdd) at=390n
let vh = vsup/2
meas tran vstart find v(outp) at=390n
let start_outp = vstart/vsup

* decisions, sampled late in each precharge half (where the SAR samples them)
let tper = 40n
let t0 = 400n
let nramp = 100
let kup = -1
let kdn = -1
let nmeta = 0
let k = 0
while k < 2*nramp + 1
  let ts = t0 + k*tper + 0.9*tper
  meas tran smp find v(outp) at=$&ts
  meas tran smn find v(outn) at=$&ts
  if (smp > 0.3*vsup) & (smp < 0.7*vsup)
    let nmeta = nmeta + 1
  end
  if abs(smp + smn - vsup) > 0.2*vsup
    let nmeta = nmeta + 1
  end
  if (k <= nramp) & (kup < 0) & (smp > vh)
    let kup = k
  end
  if (k > nramp) & (kdn < 0) & (smp < vh)
    let kdn = k
  end
  let k = k + 1
end

* input difference at the comparator's pins just before the deciding edge and the one before
let ta = t0 + kup*tper - 0.2n
let tb = t0 + (kup-1)*tper - 0.2n
meas tran dua find vdi at=$&ta
meas tran dub find vdi at=$&tb
let tc = t0 + kdn*tper - 0.2n
let td = t0 + (kdn-1)*tper - 0.2n
meas tran dda find vdi at=$&tc
meas tran ddb find vdi at=$&td
let thup = (dua + dub)/2
let thdn = (dda + ddb)/2
let offset_mv = 1e3*(thup + thdn)/2
let hyst_mv = 1e3*(thup - thdn)

* kickback: the pins' departure from the sources behind rs, over the up ramp
let kdif = abs((v(inp) - v(inn)) - (v(srcp) - v(srcn)))
let kcm = abs((v(inp) + v(inn) - v(srcp) - v(srcn))/2)
meas tran kd max kdif from=400n to=4400n
meas tran kc max kcm from=400n to=4400n
let kick_mv = 1e3*kd
let kickcm_mv = 1e3*kc

* current parked in precharge: after the supply ramp, before the first clock
meas tran iqa avg i(vdda) from=300n to=390n
let iq_na = -1e9*iqa

echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "start_outp = $&start_outp"
echo "meta_count = $&nmeta"
echo "iq_na = $&iq_na"
echo "kick_mv = $&kick_mv"
echo "kickcm_mv = $&kickcm_mv"
echo "clocks: first high on the up ramp $&kup, first low on the down ramp $&kdn"

* decision time: a square of +-1 mV about the offset just found, same mismatch sample
let vofs = (thup + thdn)/2
alterparam aramp=0
alterparam asq=1m
alterparam vofs=$&vofs
reset
save v(outp) v(outn) v(clk) v(vdd)
tran 0.1n 560n
meas tran vsup2 find v(vdd) at=390n
let vh2 = vsup2/2
* edge 1 sees +1 mV (outp rises), edge 2 sees -1 mV (outn rises)
let tw1 = 400n + 40n - 2n
let tw2 = 400n + 80n - 2n
meas tran tdr trig v(clk) val=$&vh2 td=$&tw1 rise=1 targ v(outp) val=$&vh2 td=$&tw1 rise=1
meas tran tdf trig v(clk) val=$&vh2 td=$&tw2 rise=1 targ v(outn) val=$&vh2 td=$&tw2 rise=1
let decide_ns = 1e9*max(tdr, tdf)
if decide_ns < 20
  echo "decide_ns = $&decide_ns"
else
  echo "no decision within the 20 ns evaluation half"
end
.endc
.end
