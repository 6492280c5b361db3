from sheet import Sheet

sheet = Sheet(__file__, note_offset=(70, -10))
device = sheet.device
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                  ("ipin", "thp"), ("ipin", "thn"), ("ipin", "lclk"), ("opin", "cmp")):
    sheet.port(kind, net)

# precharge
small = dict(w="1u", l="0.13u")
precharge = "precharge, minimum size, settles well inside the 25 ns low phase"
device("pmos", "M10", 0, -600, {"s": "vdd", "g": "lclk", "d": "outn"}, precharge, **small)
device("pmos", "M11", 550, -600, {"s": "vdd", "g": "lclk", "d": "outp"}, precharge, **small)
device("pmos", "M12", 0, -400, {"s": "vdd", "g": "lclk", "d": "drainp"},
       "resets drainp so no decision is remembered", **small)
device("pmos", "M13", 550, -400, {"s": "vdd", "g": "lclk", "d": "drainn"},
       "resets drainn so no decision is remembered", **small)

# latch
pull_up = dict(w="3u", l="0.13u", ng=2)
pull_up_note = "w=3u pulls the losing output back before the inverters trip"
regenerate = dict(w="4u", l="0.2u", ng=2)
regenerate_note = "l=0.2u lowers vt, so regeneration stays fast at 1.08 v"
device("pmos", "M8", 0, -200, {"s": "vdd", "g": "outp", "d": "outn"}, pull_up_note, **pull_up)
device("pmos", "M9", 550, -200, {"s": "vdd", "g": "outn", "d": "outp"}, pull_up_note, **pull_up)
device("nmos", "M6", 0, 0, {"d": "outn", "g": "outp", "s": "drainp"}, regenerate_note, **regenerate)
device("nmos", "M7", 550, 0, {"d": "outp", "g": "outn", "s": "drainn"}, regenerate_note, **regenerate)

# input pairs, thresholds crossed
pair = dict(w="8u", l="0.2u", ng=4)
pair_note = "l=0.2u trades matching against kickback"
device("nmos", "M2", 0, 200, {"d": "drainp", "g": "inp", "s": "tail"}, pair_note, **pair)
device("nmos", "M3", 550, 200, {"d": "drainp", "g": "thn", "s": "tail"}, pair_note, **pair)
device("nmos", "M4", 1100, 200, {"d": "drainn", "g": "inn", "s": "tail"}, pair_note, **pair)
device("nmos", "M5", 1650, 200, {"d": "drainn", "g": "thp", "s": "tail"}, pair_note, **pair)

# tail
device("nmos", "M1", 800, 400, {"d": "tail", "g": "lclk", "s": "vss"},
       "minimum length for a fast start of evaluation", w="8u", l="0.13u", ng=4)

# threshold filter
filter_cap = dict(w="25.8e-6", l="25.8e-6")
filter_note = "1 pf like the hold load on inp and inn, so kickback on both pairs cancels"
device("cmim", "C1", 2200, 200, {"top": "thp", "bottom": "vss"}, filter_note, **filter_cap)
device("cmim", "C2", 2200, 400, {"top": "thn", "bottom": "vss"}, filter_note, **filter_cap)

# output buffers and set-reset latch
buffer_note = "equal loads on outp and outn, whatever state the latch holds"
sheet.cell("inv_1", "x1", 1300, -600, ["outn"], "set", buffer_note)
sheet.cell("inv_1", "x2", 1300, -400, ["outp"], "reset", buffer_note)
sheet.cell("nor2_1", "x3", 1800, -600, ["set", "cmp"], "cmpb", "holds cmp through precharge")
sheet.cell("nor2_1", "x4", 1800, -400, ["reset", "cmpb"], "cmp", "holds cmp through precharge")

# estimated wire loads
for index, net in enumerate(["tail", "drainp", "drainn", "outp", "outn", "set", "reset", "cmpb"]):
    x = 800 + 120 * index
    sheet.wire_load(f"Cw{index + 1}", x, 700, net)
    sheet.text(x - 20, 750, "wire load")

sheet.write()
