* the whole circuit with the bench parts that every transient bench shares
xdut vdd 0 inp inn outp outn vocm ibias clk t0 t1 t2 t3 t4 t5 t6 ten thp thn cmp hokamp
.include ../top/hokamp.spice

* bench current through a pmos mirror, so the pin sees a real compliance
iref pb 0 10u
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xpo ibias pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* static pins through 1k: trim code 64
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 0 1k
et6 t6s 0 vol='v(vdd)'
rt6 t6s t6 1k

* differential input vd about the vocm pin, 50 ohm per side. A deck can shift the input common
* mode by driving a current into vcm, which is 1 ohm to ground
ep inps 0 vol='v(vocm) + v(vcm) + v(vd)/2'
en inns 0 vol='v(vocm) + v(vcm) - v(vd)/2'
rcm vcm 0 1
rp inps inp 50
rn inns inn 50

cl1 outp 0 1p
cl2 outn 0 1p

* the transient benches ramp the supply from zero in 50 ns, because the operating point of the
* powered circuit fails at some crossings, and the unpowered one is found at every corner. A bench
* switch ties the cmfb node to the cmfb reference while the control node is high, so each corner
* starts at its own settled common mode without a corner-specific .ic
scm xdut.vcmc xdut.vcmref control 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* every deck that includes this fixture is a transient, where KLU halves the run time. The ac decks
* keep Sparse 1.3, because KLU gave them wrong results on this netlist (a hold-loop phase margin of
* 46 degrees against 65.7).
.options klu
