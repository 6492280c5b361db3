from sheet import Sheet

sheet = Sheet(__file__)
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ph"), ("ipin", "phb"), ("iopin", "a"), ("iopin", "b")):
    sheet.port(kind, net)

switch = dict(l="0.13u")
sheet.device("nmos", "M1", 0, 0, {"d": "b", "g": "gate", "s": "a"},
             "main switch, minimum l for the lowest ron times gate charge, ron 160 ohm at ss_cold",
             w="8u", ng=4, **switch)
sheet.device("nmos", "M2", 0, 250, {"d": "a", "g": "gate", "s": "bottom"},
             "tracks v(a) onto the bottom plate while the gate is boosted", w="2u", **switch)
sheet.device("nmos", "M3", 0, 500, {"d": "bottom", "g": "phb", "s": "vss"},
             "grounds the bottom plate while the cap recharges, 2u to sink the gate charge from m9 against m2",
             w="2u", **switch)
sheet.device("pmos", "M4", 700, 0, {"s": "top", "g": "gate", "d": "vdd", "b": "top"},
             "recharges the boot cap in the off phase, well on the top plate", w="1u", **switch)
sheet.device("pmos", "M5", 700, 250, {"s": "top", "g": "pass", "d": "gate", "b": "top"},
             "3u connects the boot cap to the gate, turn-on 0.17 ns at tt", w="3u", **switch)
sheet.device("pmos", "M6", 700, 500, {"s": "vdd", "g": "ph", "d": "pass"},
             "small, only holds m5 off in the off phase", w="0.5u", **switch)
sheet.device("nmos", "M7", 1400, 0, {"d": "pass", "g": "ph", "s": "bottom"},
             "m5 gate follows the bottom plate, so its vgs stays at vdd", w="1u", **switch)
sheet.device("nmos", "M8", 1400, 250, {"d": "gate", "g": "vdd", "s": "stack"},
             "cascode, keeps m9 and m11 below vdd while the gate is boosted", w="2u", **switch)
sheet.device("nmos", "M9", 1400, 500, {"d": "stack", "g": "phb", "s": "bottom"},
             "discharges the gate into the bottom plate, so the stack node never falls ahead of the gate",
             w="2u", **switch)
sheet.device("nmos", "M10", 0, 750, {"d": "a", "g": "ph", "s": "bottom"},
             "near minimum, keeps the bottom plate from going below vss at the ph edge", w="0.2u", **switch)
sheet.device("nmos", "M11", 700, 750, {"d": "vdd", "g": "ph", "s": "stack"},
             "precharges the gate through m8, so the top plate never runs more than vdd above it", w="2u", **switch)
sheet.device("nmos", "M12", 1400, 750, {"d": "pass", "g": "gate", "s": "bottom"},
             "ties the m5 gate to the bottom plate once boosted, where m7 runs out of overdrive", w="0.5u", **switch)
sheet.device("cmim", "C1", 2100, 0, {"top": "top", "bottom": "bottom"},
             "340 ff, about ten times the gate and top plate load, vgs 1.1 v at tt", w="15e-6", l="15e-6")

for index, net in enumerate(("gate", "top", "bottom", "pass", "stack")):
    sheet.wire_load(f"Cw{index + 1}", 2100 + 120 * index, 300, net)
sheet.text(2080, 380, "estimated wire loads")

sheet.write()
