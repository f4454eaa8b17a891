* RC low-pass sample for the wrdata parser tests
V1 in 0 dc 0 sin(0 1 1k) ac 1
R1 in out 1k
C1 out 0 100n
.option num_threads=1
.control
tran 100u 500u
wrdata rc_tran.dat v(in) v(out)
ac dec 1 100 10k
wrdata rc_ac.dat v(out)
.endc
.end
