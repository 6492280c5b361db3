* model beta: feedback factor and top-plate discharge of the hold loop
.include @HEADER@
.include @NETLIST@
.include hold_loop.spice

* at 10 kHz the top plates see Cs from the outputs, their own capacitance and R3/R4 to the
* sense node, so (vtop/vout) = jw Cs R3 / (1 + jw (Cs + Cp) R3)
.control
set num_threads=1
ac lin 1 10k 10k
let ratio = (v(topp) - v(topn))/(v(outp) - v(outn))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
echo "loop frequency_hz=10e3 ratio_re=$&ratio_re ratio_im=$&ratio_im"
.endc
.end
