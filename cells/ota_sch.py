from sheet import Sheet

sheet = Sheet(__file__, note_offset=(40, 40))
device = sheet.device

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
         ("ipin", "vcmc"), ("ipin", "nbias"), ("ipin", "ncas"), ("ipin", "vcasn"), ("ipin", "vcasp")]
ports += [("ipin", f"trim{bit}") for bit in range(7)]
for kind, net in ports:
    sheet.port(kind, net)

unit = dict(w="5u", l="0.5u")
unit_note = "5u/0.5u unit at 10 uA, repeated for matching"

# input pair and replica transconductors
for index in range(8):
    x = index * 150
    device("pmos", f"M1_{index}", x, 0, {"s": "vdd", "g": "inp", "d": "a"}, unit_note if index == 0 else "", **unit)
    device("pmos", f"M2_{index}", x, 200, {"s": "vdd", "g": "inn", "d": "b"}, **unit)
    device("pmos", f"M15_{index}", x, 400, {"s": "vdd", "g": "vrep", "d": "a"},
           "same unit as M1 so gm15 = gm1" if index == 0 else "", **unit)
    device("pmos", f"M16_{index}", x, 600, {"s": "vdd", "g": "vrep", "d": "b"}, **unit)

# sinks and differential load
sink_fingers = 20
device("nmos", "M3", 1300, 0, {"d": "a", "g": "c", "s": "vss"}, "20 fingers carry M1 plus M15 current at the output-leg density",
       w=f"{2 * sink_fingers}u", l="0.3u", ng=sink_fingers)
device("nmos", "M4", 1300, 200, {"d": "b", "g": "c", "s": "vss"}, w=f"{2 * sink_fingers}u", l="0.3u", ng=sink_fingers)
device("rppd", "R1", 1500, 0, {"p": "a", "m": "c"}, "5u: A1 low enough for 63 degrees at ff_cold, pole at A above 3x crossover", w="1e-6", l="5e-6")
device("rppd", "R2", 1500, 200, {"p": "b", "m": "c"}, w="1e-6", l="5e-6")

# booster: sense, inversion, bias
device("rppd", "R3", 1700, 0, {"p": "inp", "m": "s"}, "500k keeps hold droop tau near 90 us", w="0.5e-6", l="960e-6")
device("rppd", "R4", 1700, 200, {"p": "inn", "m": "s"}, w="0.5e-6", l="960e-6")
for index in range(2):
    device("pmos", f"M13_{index}", 1900 + index * 150, 0, {"s": "vdd", "g": "s", "d": "vrep"},
           "quarter of M1 at its current density" if index == 0 else "", **unit)
    device("pmos", f"M14_{index}", 1900 + index * 150, 200, {"s": "vdd", "g": "vrep", "d": "vrep"},
           "equal to M13 for an inversion gain of -1" if index == 0 else "", **unit)
device("nmos", "M17c", 2300, 0, {"d": "vrep", "g": "ncas", "s": "n17"}, "cascode holds M17 to the bias mirror", w="16u", l="1u", ng=4)
device("nmos", "M17", 2300, 200, {"d": "n17", "g": "nbias", "s": "vss"}, "4x the 10 uA unit: twice the M13 current", w="16u", l="1u", ng=4)

# balance trim: bit 0 is one 0.16u/5u finger, half a step; bit b above it repeats a 0.16u/2.5u finger
# 2^(b-1) times, beside M15 (code) and M16 (complement)
for bit in range(7):
    x = bit * 150
    fingers = max(1, 2 ** (bit - 1))
    size = dict(w=f"{0.16 * fingers:.2f}u", l="5u" if bit == 0 else "2.5u", ng=fingers)
    note = {0: "half a step: the 2.5u finger steps 0.38% of gm15, and 0.19% sets 54 dB",
            1: "about 0.4% of gm15 a finger, so 127 half steps span the worst mismatch sample"}.get(bit, "")
    device("pmos", f"MT15_{bit}", x, 900, {"s": "vdd", "g": f"g15_{bit}", "d": "a"}, note, **size)
    device("pmos", f"MT16_{bit}", x, 1100, {"s": "vdd", "g": f"g16_{bit}", "d": "b"}, **size)
    switch = dict(w="0.3u", l="0.13u")
    vrep_switch = dict(w="0.3u", l="0.5u")
    device("nmos", f"MS15n_{bit}", x, 1300, {"d": f"g15_{bit}", "g": f"trim{bit}", "s": "vrep"},
           "l=0.5u for the low vt: 76k at vrep 0.56 v, ss_cold, where 0.13u gives 2.5M" if bit == 0 else "",
           **vrep_switch)
    device("pmos", f"MS15p_{bit}", x, 1500, {"s": "vdd", "g": f"trim{bit}", "d": f"g15_{bit}"},
           "static switches, minimum size" if bit == 0 else "", **switch)
    device("nmos", f"MS16n_{bit}", x, 1700, {"d": f"g16_{bit}", "g": f"trimb{bit}", "s": "vrep"}, **vrep_switch)
    device("pmos", f"MS16p_{bit}", x, 1900, {"s": "vdd", "g": f"trimb{bit}", "d": f"g16_{bit}"}, **switch)
    device("nmos", f"MI{bit}n", x, 2100, {"d": f"trimb{bit}", "g": f"trim{bit}", "s": "vss"}, **switch)
    device("pmos", f"MI{bit}p", x, 2300, {"s": "vdd", "g": f"trim{bit}", "d": f"trimb{bit}"}, w="0.6u", l="0.13u")

# class-AB output stage, after equation (4) of "A Novel CMRR Enhancement Technique in Fully-Differential Class-AB OTAs"
# ratios are set by finger counts of one 2u/0.3u nmos finger (as M3) and one 2u/0.13u pmos finger
pull_down, cmfb_share, mirror_in, mirror_diode, mirror_out = 6, 3, 6, 12, 18
ncas_fingers, pcas_fingers = 36, 48
nunit = "2u/0.3u fingers at the M3 density, wide so the leg keeps its drain room at the swing peaks"


def fingers(count, width=2):
    return dict(w=f"{width * count}u", ng=count)


device("nmos", "M12", 1300, 900, {"d": "x12", "g": "a", "s": "vss"}, nunit, l="0.3u", **fingers(pull_down))
device("nmos", "M11", 1300, 1100, {"d": "x11", "g": "b", "s": "vss"}, l="0.3u", **fingers(pull_down))
device("nmos", "MC2", 1500, 900, {"d": "x12", "g": "vcmc", "s": "vss"}, "cmfb share, 2u/0.5u fingers as the vcmref replica",
       l="0.5u", **fingers(cmfb_share))
device("nmos", "MC1", 1500, 1100, {"d": "x11", "g": "vcmc", "s": "vss"}, l="0.5u", **fingers(cmfb_share))
device("nmos", "M12c", 1700, 900, {"d": "outp", "g": "vcasn", "s": "x12"}, "low density: little vgs rise at the slew current; 0.4u for 47 dB at 1.08 V, 85 C",
       l="0.4u", **fingers(ncas_fingers))
device("nmos", "M11c", 1700, 1100, {"d": "outn", "g": "vcasn", "s": "x11"}, l="0.4u", **fingers(ncas_fingers))
device("nmos", "M6", 1300, 1300, {"d": "m8", "g": "b", "s": "vss"}, nunit, l="0.3u", **fingers(mirror_in))
device("nmos", "M5", 1300, 1500, {"d": "m7", "g": "a", "s": "vss"}, l="0.3u", **fingers(mirror_in))
device("pmos", "M8", 1500, 1300, {"s": "vdd", "g": "m8", "d": "m8"}, "minimum l keeps the mirror pole high", l="0.13u",
       **fingers(mirror_diode))
device("pmos", "M7", 1500, 1500, {"s": "vdd", "g": "m7", "d": "m7"}, l="0.13u", **fingers(mirror_diode))
device("pmos", "M10", 1700, 1300, {"s": "vdd", "g": "m8", "d": "x10"}, "1.5x the diode: pull-up covers M12 and MC2", l="0.13u",
       **fingers(mirror_out))
device("pmos", "M9", 1700, 1500, {"s": "vdd", "g": "m7", "d": "x9"}, l="0.13u", **fingers(mirror_out))
device("pmos", "M10c", 1900, 1300, {"s": "x10", "g": "vcasp", "d": "outp"}, "low density: little vsg rise at the slew current",
       l="0.2u", **fingers(pcas_fingers))
device("pmos", "M9c", 1900, 1500, {"s": "x9", "g": "vcasp", "d": "outn"}, l="0.2u", **fingers(pcas_fingers))

sheet.write()
