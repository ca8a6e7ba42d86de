spur_stopped: the clock after done, the logic at transistor level, the host's clock stopped
* Design review R12: the spur bench (benches/spur.inc) with the host's 25 MHz held low from
* 1 us after stage 1's release, after the last done. tools/spur.py prints the same figures,
* the lines as spur1_stopped_uv, spur1_stopped_mhz, spur_chain_stopped_uv and
* spur_chain_stopped_mhz (two microseconds of quiet from 0.2 us after the first clock edge
* left out).
.param hoststop=1
.include $ROOT/benches/spur.inc
.end
