* amp_core: the drawn signal core of one stage: the pair and both transimpedance stages,
* mirrored about one axis (the layout keeps this order).
* Ports: vdd vss inp inn outp outn dp dn fbp fbn nbias pbias pcm nref
*   dp, dn  : the TIA inputs (pair drains), where the trim DAC's currents enter.
*   fbp, fbn: the feedback networks' input ends (Rf || Cf); the level above straps fbp to dp
*             and fbn to dn, so that a loop bench can break each loop in the drawn core.
*   pcm     : gate of both TIAs' trimmed bleeds, from the stage's common-mode loop.
*   nref    : gate of both TIAs' set sinks (I0 = V0/R0).
* inp -> dp -> outp is non-inverting: a rise of inp sinks more current at dp, which the
* TIA turns into a rise of outp.
.subckt amp_core vdd vss inp inn outp outn dp dn fbp fbn nbias pbias pcm nref
xpair vdd vss inp inn dp dn nbias gm_pair
xtiap vdd vss dp fbp outp pbias pcm nref tia
xtian vdd vss dn fbn outn pbias pcm nref tia
* Estimated wire loads of the core's own routing (docs/design.md, floor plan): Metal2 at
* ~0.12 fF/um (Magic's SG13G2 extraction table: ~0.075 fF/um to substrate for a 0.3 um wire,
* plus neighbours and crossings); to vss. The drawn core's extraction replaces them.
* dp, dn: pair drain to the TIA gate, bleeds, set sink and the Rf/Cf end, ~60 um each
cwdp dp  vss 7.2f
cwdn dn  vss 7.2f
* outp, outn: TIA drain to the load array and the Rf/Cf end, ~50 um each
cwop outp vss 6f
cwon outn vss 6f
* bias gates across the arrays: pbias ~80 um, pcm ~40 um, nref ~40 um, nbias ~30 um
cwpb pbias vss 9.6f
cwpc pcm   vss 4.8f
cwnr nref  vss 4.8f
cwnb nbias vss 3.6f
.ends amp_core
