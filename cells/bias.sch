v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 60 0 0 {name=p4 lab=ncas}
C {opin.sym} -300 80 0 0 {name=p5 lab=vcmi}
C {opin.sym} -300 100 0 0 {name=p6 lab=vcasn}
C {opin.sym} -300 120 0 0 {name=p7 lab=vcasp}
C {opin.sym} -300 140 0 0 {name=p8 lab=vcmref}
C {opin.sym} -300 160 0 0 {name=p9 lab=vocm}
T {reference: wide-swing cascoded nmos diode at 10 uA} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1c l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nb1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4u/1u unit, 10 uA for every mirror} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=nb1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {pmos reference, not cascoded so that ncas starts} 200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=pref}
C {lab_pin.sym} 180 150 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 220 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l12 lab=vss}
T {same unit as MB1} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=pref}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
T {8u/2u unit, 10 uA} 240 -20 0 0 0.2 0.2 {}
T {ncas: low W/L diode at 10 uA} 400 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=pref}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=ncas}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=ncas}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 420 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=vss}
T {1u/2u: holds the booster sink M17 50 mV clear of triode} 440 160 0 0 0.2 0.2 {}
T {vcmi: pmos diode equal to one M1 unit} 600 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=vcmi}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=vcmi}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdd}
T {M1 unit at M1 density sets the pair current} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MB2c l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l29 lab=vcmi}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 620 180 0 1 {name=l31 lab=nb2}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=nb2}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 150 0 0 {name=CD1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 120 0 1 {name=l37 lab=vcmi}
C {lab_pin.sym} 750 180 0 1 {name=l38 lab=vss}
T {1 pF holds vcmi while S1e charges the top plates} 770 160 0 0 0.2 0.2 {}
T {vcasn: nmos diode plus rppd drop at 10 uA} 1000 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l40 lab=pref}
C {lab_pin.sym} 1020 30 0 1 {name=l41 lab=vcasn}
C {lab_pin.sym} 1020 0 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/rppd.sym} 1020 150 0 0 {name=RN w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 120 0 1 {name=l43 lab=vcasn}
C {lab_pin.sym} 1020 180 0 1 {name=l44 lab=ncd}
T {11.4k: vcasn set from the lower swing peak and the slew current} 1040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=ncd}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=ncd}
C {lab_pin.sym} 1020 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l48 lab=vss}
T {cascode density} 1040 310 0 0 0.2 0.2 {}
T {vcasp: pmos diode plus rppd drop at 10 uA} 1300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l50 lab=pcd}
C {lab_pin.sym} 1320 30 0 1 {name=l51 lab=pcd}
C {lab_pin.sym} 1320 0 0 1 {name=l52 lab=vdd}
T {cascode density} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 150 0 0 {name=RP w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 120 0 1 {name=l53 lab=pcd}
C {lab_pin.sym} 1320 180 0 1 {name=l54 lab=vcasp}
T {12.5k: vcasp set from the upper swing peak} 1340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MB5c l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l55 lab=vcasp}
C {lab_pin.sym} 1280 300 0 0 {name=l56 lab=ncas}
C {lab_pin.sym} 1320 330 0 1 {name=l57 lab=nb5}
C {lab_pin.sym} 1320 300 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l59 lab=nb5}
C {lab_pin.sym} 1280 450 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 1320 480 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l62 lab=vss}
T {vcmref: the cmfb device under its cascode} 1600 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l64 lab=pref}
C {lab_pin.sym} 1620 30 0 1 {name=l65 lab=vcmref}
C {lab_pin.sym} 1620 0 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MN6c l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l67 lab=vcmref}
C {lab_pin.sym} 1580 150 0 0 {name=l68 lab=vcasn}
C {lab_pin.sym} 1620 180 0 1 {name=l69 lab=ncx}
C {lab_pin.sym} 1620 150 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l71 lab=ncx}
C {lab_pin.sym} 1580 300 0 0 {name=l72 lab=vcmref}
C {lab_pin.sym} 1620 330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l74 lab=vss}
T {one MC finger: vcmref tracks the cmfb gate} 1640 310 0 0 0.2 0.2 {}
T {vocm: rppd divider at VDD/2} 1900 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=RD1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1900 30 0 1 {name=l76 lab=vocm}
T {50k each, 12 uA} 1920 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 150 0 0 {name=RD2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 120 0 1 {name=l77 lab=vocm}
C {lab_pin.sym} 1900 180 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2050 150 0 0 {name=CD2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 120 0 1 {name=l79 lab=vocm}
C {lab_pin.sym} 2050 180 0 1 {name=l80 lab=vss}
T {1 pF against the cmfb refresh charge} 2070 160 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw_pref m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 1 {name=l81 lab=pref}
C {lab_pin.sym} 0 630 0 1 {name=l82 lab=vss}
C {capa.sym} 100 600 0 0 {name=Cw_ncas m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 570 0 1 {name=l83 lab=ncas}
C {lab_pin.sym} 100 630 0 1 {name=l84 lab=vss}
C {capa.sym} 200 600 0 0 {name=Cw_ibias m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 1 {name=l85 lab=ibias}
C {lab_pin.sym} 200 630 0 1 {name=l86 lab=vss}
C {capa.sym} 300 600 0 0 {name=Cw_vcasn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 570 0 1 {name=l87 lab=vcasn}
C {lab_pin.sym} 300 630 0 1 {name=l88 lab=vss}
C {capa.sym} 400 600 0 0 {name=Cw_vcasp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 570 0 1 {name=l89 lab=vcasp}
C {lab_pin.sym} 400 630 0 1 {name=l90 lab=vss}
C {capa.sym} 500 600 0 0 {name=Cw_vcmref m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 570 0 1 {name=l91 lab=vcmref}
C {lab_pin.sym} 500 630 0 1 {name=l92 lab=vss}
C {capa.sym} 600 600 0 0 {name=Cw_nodes m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 570 0 1 {name=l93 lab=ncd}
C {lab_pin.sym} 600 630 0 1 {name=l94 lab=vss}
C {capa.sym} 700 600 0 0 {name=Cw_pcd m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 570 0 1 {name=l95 lab=pcd}
C {lab_pin.sym} 700 630 0 1 {name=l96 lab=vss}
