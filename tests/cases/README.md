# Test inputs

`rc_tran.txt`, `rc_ac.txt` and `rc_probe.log` are generated: ngspice 45 writes them from `rc_probe.sp` (run `ngspice -b rc_probe.sp > rc_probe.log` in this folder). They are kept so that the waveform and value readers are tested against ngspice's own output format, and must not be edited by hand.
