* model slew: differential slew rate of the ota into the hold load
.include @HEADER@
.include @NETLIST@
.include open_loop.spice

* Cs in series with the top plates adds 1 pF x (1 - 0.76) to each output in hold
chp outp 0 0.24p
chn outn 0 0.24p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 0.25 V is about the top-plate difference at the start of a full-scale hold; the servo resistor
* at 1 ohm keeps the servo frozen over the run but right at the operating point
alter rsv = 1
alter @vdm[pwl] = [ 0 0 1n 0 1.1n 0.25 ]
tran 10p 12n
let vdiff = v(outp) - v(outn)
wrdata slew_rise.dat vdiff
alter @vdm[pwl] = [ 0 0 1n 0 1.1n -0.25 ]
tran 10p 12n
let vdiff = v(outp) - v(outn)
wrdata slew_fall.dat vdiff
.endc
.end
