from sheet import Sheet

outputs = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "lclk")
sheet = Sheet(__file__)
for kind, net in (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "ten")):
    sheet.port(kind, net)
for net in outputs:
    sheet.port("opin", net)

internal = []
count = column = row = 0


def gate(cell, inputs, output, note):
    global count, row
    count += 1
    sheet.cell(cell, f"x{count}", column * 700, row * 160, inputs, output, note)
    if output not in outputs:
        internal.append(output)
    row += 1


def next_column():
    global column, row
    column += 1
    row = 0


# clock input and hold delay
gate("inv_1", ["clk"], "clock_b", "input buffer, one small load on the pin")
gate("inv_2", ["clock_b"], "clock", "drives the delay chain and both request gates")
gate("dlygate4sd3_1", ["clock"], "clock_delay1", "hold extension, first half")
gate("dlygate4sd3_1", ["clock_delay1"], "clock_delay2", "hold extension, second half")
gate("dlygate4sd1_1", ["clock_delay2"], "clock_delay", "trim, p2 falls 1 ns after lclk rises")
gate("nor2_1", ["clock", "clock_delay"], "hold_b", "falls with clk, rises only after the delayed clk falls")

# p2 and p2b
next_column()
gate("nor2_1", ["hold_b", "p1_late"], "hold", "p2 request, waits for p1 to fall")
gate("inv_2", ["hold"], "p2_drive", "predriver for p2 and p2b")
gate("inv_4", ["p2_drive"], "p2", "p2 driver, 85 ps edges into 80 ff of switch gates")
gate("buf_8", ["p2_drive"], "p2b", "buf_8 so that its two stages match the loaded inv_4 within 25 ps")
gate("dlygate4sd3_1", ["p2"], "p2_late", "non-overlap gap, 0.4 ns at ff_cold")

# p1 and p1b
next_column()
gate("nor2_1", ["clock", "p2_late"], "sample", "p1 request, waits for p2 to fall")
gate("dlygate4sd3_1", ["sample"], "sample_delay", "p1 falls 0.4 ns after p1e at tt")
gate("nor2_2", ["sample", "sample_delay"], "p1_drive", "rises with sample, falls only after the delay")
gate("inv_8", ["p1_drive"], "p1", "p1 driver, 90 ps edges into the reset switch and bootstraps")
gate("buf_8", ["p1_drive"], "p1b", "buf_8 so that its two stages match the loaded inv_8 within 30 ps")
gate("dlygate4sd3_1", ["p1"], "p1_late", "non-overlap gap, 0.4 ns at ff_cold")

# p1e, p1eb and the latch clock
next_column()
gate("nand2_2", ["sample", "p1"], "early_b", "p1e falls with sample, rises only after p1")
gate("inv_8", ["early_b"], "p1e", "p1e driver, two s1e gates of 10 um2 each")
gate("buf_8", ["early_b"], "p1eb", "buf_8, tracks the loaded inv_8 within 70 ps")
gate("nand2_1", ["clock_b", "ten"], "latch_b", "latch clock while clk is low, enabled by ten")
gate("inv_2", ["latch_b"], "lclk", "drives the latch clock input")

for index, net in enumerate(internal):
    sheet.wire_load(f"Cw{index + 1}", 3000 + 100 * index, 0, net, "1f")
sheet.text(2980, 80, "estimated wire loads")

sheet.write()
