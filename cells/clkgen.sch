v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=l2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=l3 lab=clk}
C {ipin.sym} -600 -340 0 0 {name=l4 lab=ten}
C {opin.sym} -600 -320 0 0 {name=l5 lab=p1}
C {opin.sym} -600 -300 0 0 {name=l6 lab=p1b}
C {opin.sym} -600 -280 0 0 {name=l7 lab=p1e}
C {opin.sym} -600 -260 0 0 {name=l8 lab=p1eb}
C {opin.sym} -600 -240 0 0 {name=l9 lab=p2}
C {opin.sym} -600 -220 0 0 {name=l10 lab=p2b}
C {opin.sym} -600 -200 0 0 {name=l11 lab=lclk}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l13 lab=clock_b}
T {input buffer, one small load on the pin} -40 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 160 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 160 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} 40 160 0 1 {name=l15 lab=clock}
T {drives the delay chain and both request gates} -40 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 320 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 320 0 0 {name=l16 lab=clock}
C {lab_pin.sym} 40 320 0 1 {name=l17 lab=clock_delay1}
T {hold extension, first half} -40 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 480 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 480 0 0 {name=l18 lab=clock_delay1}
C {lab_pin.sym} 40 480 0 1 {name=l19 lab=clock_delay2}
T {hold extension, second half} -40 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 640 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 640 0 0 {name=l20 lab=clock_delay2}
C {lab_pin.sym} 40 640 0 1 {name=l21 lab=clock_delay}
T {trim, p2 falls 1 ns after lclk rises} -40 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 800 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 780 0 0 {name=l22 lab=clock}
C {lab_pin.sym} -60 820 0 0 {name=l23 lab=clock_delay}
C {lab_pin.sym} 60 800 0 1 {name=l24 lab=hold_b}
T {falls with clk, rises only after the delayed clk falls} -40 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 0 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -20 0 0 {name=l25 lab=hold_b}
C {lab_pin.sym} 340 20 0 0 {name=l26 lab=p1_late}
C {lab_pin.sym} 460 0 0 1 {name=l27 lab=hold}
T {p2 request, waits for p1 to fall} 360 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 160 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 160 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 440 160 0 1 {name=l29 lab=p2_drive}
T {predriver for p2 and p2b} 360 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 400 320 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 320 0 0 {name=l30 lab=p2_drive}
C {lab_pin.sym} 440 320 0 1 {name=l31 lab=p2}
T {p2 driver, 120 ps edges into 80 ff of switch gates} 360 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 400 480 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 480 0 0 {name=l32 lab=p2_drive}
C {lab_pin.sym} 440 480 0 1 {name=l33 lab=p2b}
T {buf_8 so that its two stages match the loaded inv_4 within 25 ps} 360 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 640 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 640 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 440 640 0 1 {name=l35 lab=p2_late}
T {non-overlap gap, 0.4 ns at ff_cold} 360 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 0 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -20 0 0 {name=l36 lab=clock}
C {lab_pin.sym} 740 20 0 0 {name=l37 lab=p2_late}
C {lab_pin.sym} 860 0 0 1 {name=l38 lab=sample}
T {p1 request, waits for p2 to fall} 760 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 160 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 160 0 0 {name=l39 lab=sample}
C {lab_pin.sym} 840 160 0 1 {name=l40 lab=sample_delay}
T {p1 falls 0.4 ns after p1e at tt} 760 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 800 320 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 300 0 0 {name=l41 lab=sample}
C {lab_pin.sym} 740 340 0 0 {name=l42 lab=sample_delay}
C {lab_pin.sym} 860 320 0 1 {name=l43 lab=p1_drive}
T {rises with sample, falls only after the delay} 760 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 480 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 480 0 0 {name=l44 lab=p1_drive}
C {lab_pin.sym} 840 480 0 1 {name=l45 lab=p1}
T {p1 driver, 120 ps edges into 80 ff of switch gates} 760 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 800 640 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 640 0 0 {name=l46 lab=p1_drive}
C {lab_pin.sym} 840 640 0 1 {name=l47 lab=p1b}
T {buf_4 so that its two stages match the loaded inv_4 within 25 ps} 760 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 800 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 800 0 0 {name=l48 lab=p1}
C {lab_pin.sym} 840 800 0 1 {name=l49 lab=p1_late}
T {non-overlap gap, 0.4 ns at ff_cold} 760 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1200 0 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l50 lab=sample}
C {lab_pin.sym} 1140 20 0 0 {name=l51 lab=p1}
C {lab_pin.sym} 1260 0 0 1 {name=l52 lab=early_b}
T {p1e falls with sample, rises only after p1} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1200 160 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 160 0 0 {name=l53 lab=early_b}
C {lab_pin.sym} 1240 160 0 1 {name=l54 lab=p1e}
T {p1e driver, two s1e gates of 10 um2 each} 1160 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1200 320 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 320 0 0 {name=l55 lab=early_b}
C {lab_pin.sym} 1240 320 0 1 {name=l56 lab=p1eb}
T {buf_8 so that its two stages track the loaded inv_8} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 480 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 460 0 0 {name=l57 lab=clock_b}
C {lab_pin.sym} 1140 500 0 0 {name=l58 lab=ten}
C {lab_pin.sym} 1260 480 0 1 {name=l59 lab=latch_b}
T {latch clock while clk is low, enabled by ten} 1160 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 640 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 640 0 0 {name=l60 lab=latch_b}
C {lab_pin.sym} 1240 640 0 1 {name=l61 lab=lclk}
T {drives the latch clock input} 1160 680 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -30 0 1 {name=l62 lab=clock_b}
C {lab_pin.sym} 1800 30 0 1 {name=l63 lab=vss}
C {capa.sym} 1900 0 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -30 0 1 {name=l64 lab=clock}
C {lab_pin.sym} 1900 30 0 1 {name=l65 lab=vss}
C {capa.sym} 2000 0 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -30 0 1 {name=l66 lab=clock_delay1}
C {lab_pin.sym} 2000 30 0 1 {name=l67 lab=vss}
C {capa.sym} 2100 0 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 -30 0 1 {name=l68 lab=clock_delay2}
C {lab_pin.sym} 2100 30 0 1 {name=l69 lab=vss}
C {capa.sym} 2200 0 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2200 -30 0 1 {name=l70 lab=clock_delay}
C {lab_pin.sym} 2200 30 0 1 {name=l71 lab=vss}
C {capa.sym} 2300 0 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2300 -30 0 1 {name=l72 lab=hold_b}
C {lab_pin.sym} 2300 30 0 1 {name=l73 lab=vss}
C {capa.sym} 2400 0 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 -30 0 1 {name=l74 lab=hold}
C {lab_pin.sym} 2400 30 0 1 {name=l75 lab=vss}
C {capa.sym} 2500 0 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2500 -30 0 1 {name=l76 lab=p2_drive}
C {lab_pin.sym} 2500 30 0 1 {name=l77 lab=vss}
C {capa.sym} 2600 0 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 -30 0 1 {name=l78 lab=p2_late}
C {lab_pin.sym} 2600 30 0 1 {name=l79 lab=vss}
C {capa.sym} 2700 0 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 -30 0 1 {name=l80 lab=sample}
C {lab_pin.sym} 2700 30 0 1 {name=l81 lab=vss}
C {capa.sym} 2800 0 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -30 0 1 {name=l82 lab=sample_delay}
C {lab_pin.sym} 2800 30 0 1 {name=l83 lab=vss}
C {capa.sym} 2900 0 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2900 -30 0 1 {name=l84 lab=p1_drive}
C {lab_pin.sym} 2900 30 0 1 {name=l85 lab=vss}
C {capa.sym} 3000 0 0 0 {name=Cw13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 -30 0 1 {name=l86 lab=p1_late}
C {lab_pin.sym} 3000 30 0 1 {name=l87 lab=vss}
C {capa.sym} 3100 0 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3100 -30 0 1 {name=l88 lab=early_b}
C {lab_pin.sym} 3100 30 0 1 {name=l89 lab=vss}
C {capa.sym} 3200 0 0 0 {name=Cw15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3200 -30 0 1 {name=l90 lab=latch_b}
C {lab_pin.sym} 3200 30 0 1 {name=l91 lab=vss}
