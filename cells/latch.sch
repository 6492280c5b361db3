v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=thp}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=thn}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=lclk}
C {opin.sym} -600 -160 0 0 {name=p8 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l10 lab=outn}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=lclk}
C {lab_pin.sym} 20 -600 0 1 {name=l12 lab=vdd}
T {precharge, minimum size, settles well inside the 25 ns low phase} 70 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -570 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 580 -600 0 0 {name=l15 lab=lclk}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdd}
T {precharge, minimum size, settles well inside the 25 ns low phase} 670 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l18 lab=drainp}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=lclk}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=vdd}
T {resets drainp so no decision is remembered} 70 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l22 lab=drainn}
C {lab_pin.sym} 580 -400 0 0 {name=l23 lab=lclk}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vdd}
T {resets drainn so no decision is remembered} 670 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l26 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
T {w=3u pulls the losing output back before the inverters trip} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 580 -200 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 620 -200 0 1 {name=l32 lab=vdd}
T {w=3u pulls the losing output back before the inverters trip} 670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M6 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l34 lab=drainp}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {l=0.2u lowers vt, so regeneration stays fast at 1.08 v} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=l38 lab=drainn}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=vss}
T {l=0.2u lowers vt, so regeneration stays fast at 1.08 v} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=drainp}
C {lab_pin.sym} 20 230 0 1 {name=l42 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vss}
T {l=0.2u trades matching against kickback} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=drainp}
C {lab_pin.sym} 320 230 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l47 lab=thn}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=vss}
T {l=0.2u trades matching against kickback} 370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l49 lab=drainn}
C {lab_pin.sym} 620 230 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=vss}
T {l=0.2u trades matching against kickback} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M5 l=0.2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l53 lab=drainn}
C {lab_pin.sym} 920 230 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 880 200 0 0 {name=l55 lab=thp}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=vss}
T {l=0.2u trades matching against kickback} 970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 320 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l59 lab=lclk}
C {lab_pin.sym} 320 400 0 1 {name=l60 lab=vss}
T {minimum length for a fast start of evaluation} 370 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l61 lab=thp}
C {lab_pin.sym} 1300 230 0 1 {name=l62 lab=vss}
T {1 pf like the hold load on inp and inn, so kickback on both pairs cancels} 1350 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l63 lab=thn}
C {lab_pin.sym} 1300 430 0 1 {name=l64 lab=vss}
T {1 pf like the hold load on inp and inn, so kickback on both pairs cancels} 1350 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -600 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 -600 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1340 -600 0 1 {name=l66 lab=set}
T {equal loads on outp and outn, whatever state the latch holds} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 -400 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 1340 -400 0 1 {name=l68 lab=reset}
T {equal loads on outp and outn, whatever state the latch holds} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 -600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 -620 0 0 {name=l69 lab=set}
C {lab_pin.sym} 1640 -580 0 0 {name=l70 lab=cmp}
C {lab_pin.sym} 1760 -600 0 1 {name=l71 lab=cmpb}
T {holds cmp through precharge} 1640 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1700 -400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 -420 0 0 {name=l72 lab=reset}
C {lab_pin.sym} 1640 -380 0 0 {name=l73 lab=cmpb}
C {lab_pin.sym} 1760 -400 0 1 {name=l74 lab=cmp}
T {holds cmp through precharge} 1640 -360 0 0 0.2 0.2 {}
C {capa.sym} 1300 700 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 670 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1300 730 0 1 {name=l76 lab=vss}
C {capa.sym} 1420 700 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 670 0 1 {name=l77 lab=drainp}
C {lab_pin.sym} 1420 730 0 1 {name=l78 lab=vss}
C {capa.sym} 1540 700 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 670 0 1 {name=l79 lab=drainn}
C {lab_pin.sym} 1540 730 0 1 {name=l80 lab=vss}
C {capa.sym} 1660 700 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1660 670 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1660 730 0 1 {name=l82 lab=vss}
C {capa.sym} 1780 700 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1780 670 0 1 {name=l83 lab=outn}
C {lab_pin.sym} 1780 730 0 1 {name=l84 lab=vss}
C {capa.sym} 1900 700 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 670 0 1 {name=l85 lab=set}
C {lab_pin.sym} 1900 730 0 1 {name=l86 lab=vss}
C {capa.sym} 2020 700 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 670 0 1 {name=l87 lab=reset}
C {lab_pin.sym} 2020 730 0 1 {name=l88 lab=vss}
C {capa.sym} 2140 700 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2140 670 0 1 {name=l89 lab=cmpb}
C {lab_pin.sym} 2140 730 0 1 {name=l90 lab=vss}
