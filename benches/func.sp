func: the whole stage from power-up: bias starts, the SAR calibrates, then 10 MHz gain
* The supply ramps over 10 us. The source carries a deliberate 4 mV differential offset
* (2 sigma of the raw offset, which a corner run without mismatch does not have), so that
* a calibration that does not trim shows (design review F8).
* tools/func.py prints code, done_ns, offset_mv (input-referred, after done), spur_uv
* (largest output line 1 to 100 MHz in the quiet window after done, input-referred,
* design review F6), metastable (decisions between 0.3 and 0.7 vdd at the SAR's sampling
* edges, F9), offset_pre_mv (before trim, at the reset code) and gain_db (only if done
* rose and the offset after done is inside +-2 mV).
.param tramp=10u
.param vos=4m
* a 2 us quiet window for the spur (1 MHz bins from 1 MHz up), then 1 us of tone
.param tquiet=2.2u ttone=1u
.include $ROOT/benches/stage_sar.inc
.include $ROOT/benches/stage_sar_run.inc
.end
