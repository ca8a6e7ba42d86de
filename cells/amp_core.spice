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
.ends amp_core
