spur: the clock after done, the logic at transistor level, the host's clock running
* Design review R12: the lines that the logic's clock leaves at stage 1's output and at the
* chain's after done, while the host's 25 MHz runs on (benches/spur.inc: the netlist, times
* and transient). tools/spur.py prints each stage's code and done_ns, chain_done_ns,
* metastable, gain1_db and chain_gain_db, then spur1_uv and spur_chain_uv (the largest line
* from 1 to 100 MHz in the two microseconds of quiet after the last done, 0.5 MHz bins over the
* whole window, referred to the input: stage 1's line over stage 1's gain, the chain's over the
* chain's gain) and their frequencies spur1_mhz and spur_chain_mhz.
.param hoststop=0
.include $ROOT/benches/spur.inc
.end
