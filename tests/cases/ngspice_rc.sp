rc steps for a wrdata sample
v1 in 0 pulse(0 1 1n 100p 100p 20n 40n)
r1 in fast 1k
c1 fast 0 1p
r2 in slow 2k
c2 slow 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 6n
wrdata ngspice_rc.dat v(fast) v(slow)
.endc
.end
