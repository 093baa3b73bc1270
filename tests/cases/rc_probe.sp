* rc_probe: 1 kohm and 10 fF low-pass, written out for the reader tests
V1 in 0 PULSE(0 1 0 1p 1p 1 2) AC 1
R1 in out 1k
C1 out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 100p
wrdata rc_tran.txt v(in) v(out) i(v1)
meas tran tcross when v(out)=0.5 rise=1
meas tran vavg avg v(out) from=50p to=100p
print v(out)[10]
ac lin 5 1e9 33e9
wrdata rc_ac.txt v(out)
print v(out)[1]
.endc
.end
