from sheet import Sheet

sheet = Sheet(__file__)
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("iopin", "botp"), ("iopin", "botn"), ("iopin", "topp"),
                  ("iopin", "topn"), ("iopin", "outp"), ("iopin", "outn"), ("iopin", "vcmi"), ("ipin", "p1"),
                  ("ipin", "p1e")):
    sheet.port(kind, net)

unit = dict(w="18.2e-6", l="18.2e-6")
note = "0.5 pf unit, 18.2 um square with its edge term"
sheet.device("cmim", "C1", 0, 0, {"top": "topp", "bottom": "botp"}, note, **unit)
sheet.device("cmim", "C2", 0, 200, {"top": "topp", "bottom": "botp"}, note, **unit)
sheet.device("cmim", "C3", 700, 0, {"top": "topn", "bottom": "botn"}, note, **unit)
sheet.device("cmim", "C4", 700, 200, {"top": "topn", "bottom": "botn"}, note, **unit)

early = dict(w="20u", l="0.5u", ng=4)
sheet.device("nmos", "M1", 0, 450, {"d": "topp", "g": "p1e", "s": "vcmi"},
             "l=0.5u for the low vt, ron under 300 ohm at vcmi 0.45 v, ss_cold", **early)
sheet.device("nmos", "M2", 700, 450, {"d": "topn", "g": "p1e", "s": "vcmi"},
             "matches m1, so its charge is common mode", **early)
sheet.device("nmos", "M3", 1400, 450, {"d": "outp", "g": "p1", "s": "outn"},
             "l=0.5u for the low vt, clears 0.4 v to 1 mv in under 5 ns at tt", w="8u", l="0.5u", ng=2)

sheet.write()
