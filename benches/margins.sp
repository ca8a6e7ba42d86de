margins: DC margins of the chained stages, from the devices' operating points
* Three stages cascaded DC-coupled and a fourth as the load, as in the chain bench, but each
* stage with its signal core as the schematic (below), so that the devices' operating points
* can be read by name. These are DC figures: the drawn core's extraction adds capacitance only (no
* resistance, the same devices), so its operating point is this one; the chain bench judges
* the gain on the drawn core. The capacitors (loads, wire estimates) do not enter them.
* Figures, for each of stages 1 to 3: margin_mv (least Vds - Vdsat at peak swing of tail,
* pair, bleeds and load; the load's Vds is taken 0.1 V lower, the output's peak a side; design
* review F2) and loop_t (the p side TIA's low-frequency loop gain T, estimated from the
* operating point); window_mv (the smaller margin of a pair's input common mode inside its
* window [Vgs_pair + Vdsat_tail, Vgs_tia + Vth_pair]; F3), for the pairs of stages 1 to 4.
* The first stage's inputs sit at its own vcm through 50 ohm a side; each stage's vref (its
* output common-mode target) is the next stage's vcm, the load's its own, as a user chains
* them (design review R10); trim codes by the shared search, stage after stage; comparator
* clocks parked low. Run with mismatch (project rows headroom_mismatch, cm_window_mismatch),
* each pair then sits where the previous stage's loop puts it, against its own window.
* The stage is cells/amp.spice's: amp_rest (every block around the core, as amp joins them)
* beside the signal core from its schematic leaf cells (gm_pair and two tia, joined as
* amp_core joins them, feedback ends strapped as amp straps them), whose devices are read by
* name below; the drawn core's extraction renames its devices.
.include $ROOT/cells/amp.spice
.subckt amp_sch vdd vss inp inn outp outn vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp
xpair vdd vss inp inn dp dn nbias gm_pair
xtiap vdd vss dp dp outp pbias pcm nref tia
xtian vdd vss dn dn outn pbias pcm nref tia
xrest vdd vss outp outn dp dn nbias pbias nref pcm vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp amp_rest
.ends amp_sch
* the linear benches' wrapper around it, under the same instance names (xsK, xa, vcI)
.subckt coded_stage vdd inp inn outp outn vcm vref
xa vdd 0 inp inn outp outn vcm vref lo dec b0 b1 b2 b3 b4 b5 lo amp_sch
.include $ROOT/benches/code_pins.inc
.ends coded_stage
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsp sp vcm1 dc 0
vsn sn vcm1 dc 0
rsp sp i1p 50
rsn sn i1n 50
xs1 vdd i1p i1n o1p o1n vcm1 vcm2 coded_stage
xs2 vdd o1p o1n o2p o2n vcm2 vcm3 coded_stage
xs3 vdd o2p o2n o3p o3n vcm3 vcm4 coded_stage
xs4 vdd o3p o3n o4p o4n vcm4 vcm4 coded_stage
.control
* the fourth stage is the load: its own output is not measured
set stages = ( 1 2 3 )
.endc
.include $ROOT/benches/trim_search.inc
.control
foreach k 1 2 3
  let mt = @n.xs{$k}.xa.xpair.xmt.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xpair.xmt.nsg13_lv_nmos[vdss]
  let m1 = @n.xs{$k}.xa.xpair.xm1.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xpair.xm1.nsg13_lv_nmos[vdss]
  let m2 = @n.xs{$k}.xa.xpair.xm2.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xpair.xm2.nsg13_lv_nmos[vdss]
  let b1 = abs(@n.xs{$k}.xa.xtiap.xmb.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xtiap.xmb.nsg13_lv_pmos[vdss]
  let b2 = abs(@n.xs{$k}.xa.xtian.xmb.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xtian.xmb.nsg13_lv_pmos[vdss]
  let c1 = abs(@n.xs{$k}.xa.xtiap.xmc.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xtiap.xmc.nsg13_lv_pmos[vdss]
  let c2 = abs(@n.xs{$k}.xa.xtian.xmc.nsg13_lv_pmos[vds]) - @n.xs{$k}.xa.xtian.xmc.nsg13_lv_pmos[vdss]
  let l1 = abs(@n.xs{$k}.xa.xtiap.xml.nsg13_lv_pmos[vds]) - 0.1 - @n.xs{$k}.xa.xtiap.xml.nsg13_lv_pmos[vdss]
  let l2 = abs(@n.xs{$k}.xa.xtian.xml.nsg13_lv_pmos[vds]) - 0.1 - @n.xs{$k}.xa.xtian.xml.nsg13_lv_pmos[vdss]
  compose mv values mt m1 m2 b1 b2 c1 c2 l1 l2
  let marg = 1000 * vecmin(mv)
  echo "margin_mv = $&marg"
* loop gain of the p side's TIA: T = gm R_in / ((Rf + R_in) G_out + 1), G_in = gds of pair
* half, bleeds and set sink (the DAC's switches left out), G_out = gds of device and load +
* 1/Rcm (the common-mode sense, 8 units = 6 Rf); Rf = S / I_Rf, I_Rf = load less device
  let stp = v(o{$k}p) - v(xs{$k}.xa.dp)
  let irf = abs(@n.xs{$k}.xa.xtiap.xml.nsg13_lv_pmos[ids]) - @n.xs{$k}.xa.xtiap.xmn.nsg13_lv_nmos[ids]
  let rf = stp / irf
  let gin = @n.xs{$k}.xa.xpair.xm1.nsg13_lv_nmos[gds] + @n.xs{$k}.xa.xtiap.xmb.nsg13_lv_pmos[gds] + @n.xs{$k}.xa.xtiap.xmc.nsg13_lv_pmos[gds] + @n.xs{$k}.xa.xtiap.xms.nsg13_lv_nmos[gds]
  let gout = @n.xs{$k}.xa.xtiap.xmn.nsg13_lv_nmos[gds] + @n.xs{$k}.xa.xtiap.xml.nsg13_lv_pmos[gds] + 1 / (6 * rf)
  let gmt = @n.xs{$k}.xa.xtiap.xmn.nsg13_lv_nmos[gm]
  let tt = gmt / gin / ((rf + 1 / gin) * gout + 1)
  echo "loop_t = $&tt"
end
* each pair's input window: stage 1's around vcm (the replica), stage k+1's around stage k's
* output common mode
foreach k 1 2 3 4
  let lo = @n.xs{$k}.xa.xpair.xmt.nsg13_lv_nmos[vds] - @n.xs{$k}.xa.xpair.xmt.nsg13_lv_nmos[vdss]
  let hi1 = @n.xs{$k}.xa.xpair.xm1.nsg13_lv_nmos[vds] + @n.xs{$k}.xa.xpair.xm1.nsg13_lv_nmos[vth] - @n.xs{$k}.xa.xpair.xm1.nsg13_lv_nmos[vgs]
  let hi2 = @n.xs{$k}.xa.xpair.xm2.nsg13_lv_nmos[vds] + @n.xs{$k}.xa.xpair.xm2.nsg13_lv_nmos[vth] - @n.xs{$k}.xa.xpair.xm2.nsg13_lv_nmos[vgs]
  compose wv values lo hi1 hi2
  let win = 1000 * vecmin(wv)
  echo "window_mv = $&win"
end
.endc
.end
