* amp: one stage of the IP without its logic: bias, signal core, trim DAC, comparator and
* the common-mode replica and loop.
* Ports: vdd vss inp inn outp outn vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp
*   vcm     : the input common mode this stage's pair wants (its replica); bias the first
*             stage's inputs from it, and tie the previous stage's vref to it
*   vref    : the output common mode this stage's loop holds its outputs at: the NEXT stage's
*             vcm, so that each pair of a chain sits where its own replica puts it (design
*             review R10); the last stage of a chain ties it to its load's vcm if the load is
*             a stage, else to its own vcm
*   cmp_clk : comparator clock from the SAR (evaluate while high, precharge while low)
*   dec     : comparator decision, 1 when outp > outn
*   b0..b5  : trim code from the SAR (b5 the MSB)
*   lp      : static strap, high for a band-limited comparator path (a chain's later stages)
.subckt amp vdd vss inp inn outp outn vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp
* the drawn signal core; its feedback ends strapped to the TIA inputs (the loop bench breaks
* them instead)
xcore vdd vss inp inn outp outn dp dn dp dn nbias pbias pcm nref amp_core
* the rest of the stage around it
xrest vdd vss outp outn dp dn nbias pbias nref pcm vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp amp_rest
.ends amp

* amp_rest: the blocks of one stage around its signal core, as amp joins them, so that a bench
* that needs the core's devices by name (the margins bench: the drawn core's extraction renames
* them) puts the schematic core beside this very netlist.
* Ports: vdd vss outp outn dp dn nbias pbias nref pcm vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp
.subckt amp_rest vdd vss outp outn dp dn nbias pbias nref pcm vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 lp
xbias vdd vss nbias pbias nref cgm_bias
* output common-mode loop: holds the outputs' mean at vref (the next pair's vcm) through the
* trimmed bleeds' gate pcm
xcmfb vdd vss outp outn vref pcm nbias cmfb
xdac vdd vss dp dn b0 b1 b2 b3 b4 b5 nref trim_dac
xlp vdd vss outp outn cip cin lp cmp_lp
* low pass to the comparator, ~10 um a side
cwcp cip vss 1.2f
cwcn cin vss 1.2f
xcmp vdd vss cip cin cmp_clk dec decb strongarm
* the replica's loop end strapped to its output (the cmloop bench breaks it instead)
xrep vdd vss vcm vcm nbias pbias nref vcm_replica
* the wire estimates of the nets between the blocks (amp_wires, below)
xw vss dp dn outp outn nbias pbias nref pcm vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5 amp_wires
.ends amp_rest

* amp_wires: the estimated wire loads of the nets that amp routes between its blocks, one
* subcircuit so that the benches which lay amp's blocks out themselves (loop, cmloop, the
* model's parameter runs: they must reach nodes inside amp) load the same nets alike.
.subckt amp_wires vss dp dn outp outn nbias pbias nref pcm vcm vref cmp_clk dec b0 b1 b2 b3 b4 b5
* Estimated wire loads of the nets routed between amp's blocks (docs/design.md, floor plan:
* bias west of the core, trim DAC south, comparator north, replica and common-mode loop
* east); Metal2/Metal3 at ~0.12 fF/um, to vss.
* dp, dn: core to the trim DAC, ~40 um each
cwdp dp  vss 4.8f
cwdn dn  vss 4.8f
* outp, outn: core to the comparator (~30 um), the common-mode sense (~40 um) and the
* stage's output pin (~20 um)
cwop outp vss 10.8f
cwon outn vss 10.8f
* bias runs: nbias (core, loop, replica) ~100 um; pbias (core, replica) ~100 um; nref (core,
* DAC, replica) ~120 um; pcm (loop to core) ~40 um; vcm (replica to its pin) ~50 um; vref
* (its pin to the loop) ~40 um
cwnb nbias vss 12f
cwpb pbias vss 12f
cwnr nref  vss 14.4f
cwpc pcm   vss 4.8f
cwvc vcm   vss 6f
cwvr vref  vss 4.8f
* logic: cmp_clk and dec (pins to the comparator, ~40 um), b0..b5 (pins to the DAC, ~40 um)
cwck cmp_clk vss 4.8f
cwdc dec     vss 4.8f
cwb0 b0 vss 4.8f
cwb1 b1 vss 4.8f
cwb2 b2 vss 4.8f
cwb3 b3 vss 4.8f
cwb4 b4 vss 4.8f
cwb5 b5 vss 4.8f
.ends amp_wires
