cal: start-up offset calibration with mismatch, inputs held at common mode
* The same stage and SAR as func (benches/stage_sar.inc), with no source offset: what the
* SAR trims is the stage's own mismatch. The supply ramps over 10 ns, the faster of the
* two ramps, so that the trim DAC's reference settles in the shortest time before reset
* ends. tools/func.py prints offset_pre_mv (input-referred, at the reset code, before the
* search), offset_mv (after done), code, done_ns, metastable (decisions between 0.3 and
* 0.7 vdd at the SAR's sampling edges, design review F9), spur_uv and gain_db.
.param tramp=10n
.param vos=0
* a 1 us quiet window for the offset after done (and the spur, 1 MHz bins), then 0.6 us of
* tone for the gain that refers the offset to the input: the func bench's windows shortened,
* since this bench runs ten seeds
.param tquiet=1.2u ttone=0.6u
.include $ROOT/benches/stage_sar.inc
.include $ROOT/benches/stage_sar_run.inc
.end
