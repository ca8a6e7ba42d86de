* amp: one stage of the IP without its logic: bias, signal core, trim DAC, comparator and
* the common-mode replica and loop.
* Ports: vdd vss inp inn outp outn vcm cmp_clk dec b0 b1 b2 b3 b4 b5
*   vcm     : the input common mode the pair wants (replica), which the output common-mode loop
*             holds the outputs at; bias the first stage's inputs from it
*   cmp_clk : comparator clock from the SAR (evaluate while high, precharge while low)
*   dec     : comparator decision, 1 when outp > outn
*   b0..b5  : trim code from the SAR (b5 the MSB)
.subckt amp vdd vss inp inn outp outn vcm cmp_clk dec b0 b1 b2 b3 b4 b5
xbias vdd vss nbias pbias nref cgm_bias
* the core's feedback ends strapped to the TIA inputs (the loop bench breaks them instead)
xcore vdd vss inp inn outp outn dp dn dp dn nbias pbias pcm nref amp_core
* output common-mode loop: holds the outputs' mean at vcm through the trimmed bleeds' gate pcm
xcmfb vdd vss outp outn vcm pcm nbias cmfb
xdac vdd vss dp dn b0 b1 b2 b3 b4 b5 nref trim_dac
xcmp vdd vss outp outn cmp_clk dec decb strongarm
* the replica's loop end strapped to its output (the cmloop bench breaks it instead)
xrep vdd vss vcm vcm nbias pbias nref vcm_replica
.ends amp
