* cmfb: output common-mode loop of one stage. It holds the mean of outp and outn at vref (the
* replica's vcm, the input common mode that the next pair wants, design review R2) by
* trimming the TIAs' bleeds: its output pcm is the gate of both TIAs' trimmed bleed parts.
* Ports: vdd vss outp outn vref pcm nbias
* Loop: a rise of the output common mode lowers pcm, the bleeds supply more of the pair's
* current, less current flows in each Rf, and the outputs fall. Dominant pole at pcm (the two
* trimmed bleeds' gates and CC); the TIAs' common-mode response and this amplifier's mirror
* pole lie far above the crossover (benches/cmloop.sp shows the margin).
* Junction areas: the kit's sg13_lv_* compute as/ad/ps/pd from w and ng (left at 0 here).
.subckt cmfb vdd vss outp outn vref pcm nbias
* sense: 8 of Rb's rppd unit (1u x 10u) in series a side, ~21 kOhm: 0.1 V of swing a side
* draws 5 uA, and the pair of strings loads the outputs by ~42 kOhm differentially
xsp1 outp sp1 vss rppd w=1u l=10u b=0
xsp2 sp1  sp2 vss rppd w=1u l=10u b=0
xsp3 sp2  sp3 vss rppd w=1u l=10u b=0
xsp4 sp3  sp4 vss rppd w=1u l=10u b=0
xsp5 sp4  sp5 vss rppd w=1u l=10u b=0
xsp6 sp5  sp6 vss rppd w=1u l=10u b=0
xsp7 sp6  sp7 vss rppd w=1u l=10u b=0
xsp8 sp7  cms vss rppd w=1u l=10u b=0
xsn1 outn sn1 vss rppd w=1u l=10u b=0
xsn2 sn1  sn2 vss rppd w=1u l=10u b=0
xsn3 sn2  sn3 vss rppd w=1u l=10u b=0
xsn4 sn3  sn4 vss rppd w=1u l=10u b=0
xsn5 sn4  sn5 vss rppd w=1u l=10u b=0
xsn6 sn5  sn6 vss rppd w=1u l=10u b=0
xsn7 sn6  sn7 vss rppd w=1u l=10u b=0
xsn8 sn7  cms vss rppd w=1u l=10u b=0
* error amplifier: nMOS pair (inputs at 0.7 to 0.75 V), 8u/4u each (4 fingers: a quarter of
* the offset variance of 4u/2u, for the output common mode under mismatch), ~4.5 uA a side.
* Its two drains sit at the same voltage when the loop settles: the mirror's diode ed
* and pcm are both a pbias-density pMOS Vsg below vdd, so drain-induced barrier lowering
* (an 18 mV offset when this amplifier drove nMOS set sinks, fast -20 C, scratch run) and
* the mirror's own Vds error cancel. The mirror's diode sits on the vref side, the output
* on the sensed side, so a rise of cms pulls pcm down
xea  pcm  cms  et vss sg13_lv_nmos w=8u l=4u ng=4
xeb  ed   vref et vss sg13_lv_nmos w=8u l=4u ng=4
* tail: 4 nbias fingers (2u/1u, an eighth of the reference's unit): Iref/8 ~9 uA
xet  et   nbias vss vss sg13_lv_nmos w=8u l=1u ng=4
* pMOS mirror, 2 fingers of 2u/1u a side at ~2.2 uA each, the pbias unit's density
xpa  pcm  ed vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xpb  ed   ed vdd vdd sg13_lv_pmos w=4u l=1u ng=2
* CC: MIM 18u x 18u (~0.5 pF) from pcm to vdd, the dominant pole with the trimmed bleeds'
* gates (~0.1 pF); to vdd, so that supply steps move pcm with the bleeds' sources
xcc  vdd pcm cap_cmim w=18u l=18u
* Estimated wire loads of the block's own routing (not drawn yet; ~25 x 25 um east of the
* core, docs/design.md, section 10): ~0.12 fF/um, to vss; the strings' inner nodes abut.
* cms: the two strings' ends to xea's gate, ~15 um; ed, et: the mirror and the tail, ~10 um
cwcm cms vss 1.8f
cwed ed  vss 1.2f
cwet et  vss 1.2f
.ends cmfb
