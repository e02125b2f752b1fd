RC with a sine source for the wrdata sample
V1 in 0 SIN(0 1 100Meg)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 20n
wrdata rc_sine.txt v(in) v(out)
.endc
.end
