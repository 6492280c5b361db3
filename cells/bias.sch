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
T {pmos reference: cascoded like MB1, started from ibias} 200 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MB3c l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l301 lab=pref}
C {lab_pin.sym} 180 150 0 0 {name=l302 lab=ncas}
C {lab_pin.sym} 220 180 0 1 {name=l303 lab=nb3}
C {lab_pin.sym} 220 150 0 1 {name=l304 lab=vss}
T {same cascode as MB1c, so MB3 copies MB1 at its drain voltage} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l305 lab=nb3}
C {lab_pin.sym} 180 300 0 0 {name=l306 lab=ibias}
C {lab_pin.sym} 220 330 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l308 lab=vss}
T {same unit as MB1} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MSU l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l309 lab=pref}
C {lab_pin.sym} 180 450 0 0 {name=l310 lab=ibias}
C {lab_pin.sym} 220 480 0 1 {name=l311 lab=ncas}
C {lab_pin.sym} 220 450 0 1 {name=l312 lab=vss}
T {start-up: conducts only while ncas sits a threshold under ibias, as with the mirrors off} 240 460 0 0 0.2 0.2 {}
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
T {1u/2u: holds the booster sink M17 38 to 56 mV clear of triode} 440 160 0 0 0.2 0.2 {}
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
T {vcasn: M11c replica on a tap of a divider from vdd, so x11 follows the lower swing peak} 1000 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RT0 w=0.5e-6 l=29.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l502 lab=rt_1}
T {in segments: as one 119 um rppd the operating point at -20 C did not converge} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=RT1 w=0.5e-6 l=29.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 1 {name=l503 lab=rt_1}
C {lab_pin.sym} 1140 30 0 1 {name=l504 lab=rt_2}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RT2 w=0.5e-6 l=29.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l505 lab=rt_2}
C {lab_pin.sym} 1260 30 0 1 {name=l506 lab=rt_3}
C {sg13g2_pr/rppd.sym} 1380 0 0 0 {name=RT3 w=0.5e-6 l=29.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -30 0 1 {name=l507 lab=rt_3}
C {lab_pin.sym} 1380 30 0 1 {name=l508 lab=vcasn}
C {sg13g2_pr/rppd.sym} 1020 150 0 0 {name=RN0 w=0.5e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 120 0 1 {name=l509 lab=vcasn}
C {lab_pin.sym} 1020 180 0 1 {name=l510 lab=rn_1}
T {RN/RT sets x11 at about 0.36 (vdd - vcasn)} 1040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 150 0 0 {name=RN1 w=0.5e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 120 0 1 {name=l511 lab=rn_1}
C {lab_pin.sym} 1140 180 0 1 {name=l512 lab=ncd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN4 l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l513 lab=ncd}
C {lab_pin.sym} 980 300 0 0 {name=l514 lab=ncd}
C {lab_pin.sym} 1020 330 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l516 lab=vss}
T {2u/0.4u fingers as M11c, at about three times its density} 1040 310 0 0 0.2 0.2 {}
T {vcasp: M10c replica on a tap of a divider to vss, so x10 follows the upper swing peak} 1300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP5 l=0.2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l518 lab=pcd}
C {lab_pin.sym} 1320 30 0 1 {name=l519 lab=pcd}
C {lab_pin.sym} 1320 0 0 1 {name=l520 lab=vdd}
T {2u/0.2u fingers as M10c, at about twice its density} 1340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 150 0 0 {name=RP0 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 120 0 1 {name=l521 lab=pcd}
C {lab_pin.sym} 1320 180 0 1 {name=l522 lab=rp_1}
T {RP/RB sets vdd - x10 at about 0.4 vcasp} 1340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 150 0 0 {name=RP1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 120 0 1 {name=l523 lab=rp_1}
C {lab_pin.sym} 1440 180 0 1 {name=l524 lab=vcasp}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RB0 w=0.5e-6 l=25.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 270 0 1 {name=l525 lab=vcasp}
C {lab_pin.sym} 1320 330 0 1 {name=l526 lab=rb_1}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=RB1 w=0.5e-6 l=25.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 270 0 1 {name=l527 lab=rb_1}
C {lab_pin.sym} 1440 330 0 1 {name=l528 lab=rb_2}
C {sg13g2_pr/rppd.sym} 1560 300 0 0 {name=RB2 w=0.5e-6 l=25.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 270 0 1 {name=l529 lab=rb_2}
C {lab_pin.sym} 1560 330 0 1 {name=l530 lab=rb_3}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=RB3 w=0.5e-6 l=25.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 1 {name=l531 lab=rb_3}
C {lab_pin.sym} 1680 330 0 1 {name=l532 lab=vss}
T {vcmref: one third of an output leg, its cmfb share diode-connected under the cascode} 2300 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MR1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l314 lab=vcmi}
C {lab_pin.sym} 2320 30 0 1 {name=l315 lab=ar}
C {lab_pin.sym} 2320 0 0 1 {name=l316 lab=vdd}
T {four M1 units at vcmi} 2340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MR3 l=0.3u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l317 lab=ar}
C {lab_pin.sym} 2280 150 0 0 {name=l318 lab=ar}
C {lab_pin.sym} 2320 180 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2320 150 0 1 {name=l320 lab=vss}
T {five M3 fingers at the M3 density: ar copies a and b} 2340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MR7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l322 lab=m7r}
C {lab_pin.sym} 2620 30 0 1 {name=l323 lab=m7r}
C {lab_pin.sym} 2620 0 0 1 {name=l324 lab=vdd}
T {M7 / 3} 2640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MR5 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l325 lab=m7r}
C {lab_pin.sym} 2580 150 0 0 {name=l326 lab=ar}
C {lab_pin.sym} 2620 180 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 2620 150 0 1 {name=l328 lab=vss}
T {M5 / 3} 2640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MR9 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l330 lab=m7r}
C {lab_pin.sym} 2920 30 0 1 {name=l331 lab=x9r}
C {lab_pin.sym} 2920 0 0 1 {name=l332 lab=vdd}
T {M9 / 3} 2940 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 150 0 0 {name=MR9c l=0.2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 120 0 1 {name=l333 lab=x9r}
C {lab_pin.sym} 2880 150 0 0 {name=l334 lab=vcasp}
C {lab_pin.sym} 2920 180 0 1 {name=l335 lab=vcmref}
C {lab_pin.sym} 2920 150 0 1 {name=l336 lab=vdd}
T {M9c / 3} 2940 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MR11c l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l337 lab=vcmref}
C {lab_pin.sym} 2880 300 0 0 {name=l338 lab=vcasn}
C {lab_pin.sym} 2920 330 0 1 {name=l339 lab=x11r}
C {lab_pin.sym} 2920 300 0 1 {name=l340 lab=vss}
T {M11c / 3} 2940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 450 0 0 {name=MR11 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 420 0 1 {name=l341 lab=x11r}
C {lab_pin.sym} 2880 450 0 0 {name=l342 lab=ar}
C {lab_pin.sym} 2920 480 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 2920 450 0 1 {name=l344 lab=vss}
T {M11 / 3} 2940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 450 0 0 {name=MRC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 420 0 1 {name=l345 lab=x11r}
C {lab_pin.sym} 3180 450 0 0 {name=l346 lab=vcmref}
C {lab_pin.sym} 3220 480 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 3220 450 0 1 {name=l348 lab=vss}
T {one MC finger takes what MR9 gives beyond MR11, as MC1 must at vocm} 3240 460 0 0 0.2 0.2 {}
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
C {capa.sym} 800 600 0 0 {name=Cw_ar m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 570 0 1 {name=l601 lab=ar}
C {lab_pin.sym} 800 630 0 1 {name=l602 lab=vss}
C {capa.sym} 900 600 0 0 {name=Cw_m7r m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 570 0 1 {name=l603 lab=m7r}
C {lab_pin.sym} 900 630 0 1 {name=l604 lab=vss}
C {capa.sym} 1000 600 0 0 {name=Cw_x9r m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 570 0 1 {name=l605 lab=x9r}
C {lab_pin.sym} 1000 630 0 1 {name=l606 lab=vss}
C {capa.sym} 1100 600 0 0 {name=Cw_x11r m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 570 0 1 {name=l607 lab=x11r}
C {lab_pin.sym} 1100 630 0 1 {name=l608 lab=vss}
C {capa.sym} 1200 600 0 0 {name=Cw_nb3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 570 0 1 {name=l609 lab=nb3}
C {lab_pin.sym} 1200 630 0 1 {name=l610 lab=vss}
