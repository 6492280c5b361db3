# hokamp

hokamp is a fully-differential sample-and-hold macro for the ADC front end of a data-acquisition chip
on IHP SG13G2. It samples a 0.8 Vppd input on 1 pF of cap_cmim per side and holds it in a flip-around
loop at 20 MS/s. The hold amplifier is a tail-less class-AB OTA whose common-mode rejection is
restored by a CMRR booster, after "A Novel CMRR Enhancement Technique in Fully-Differential Class-AB
OTAs" (Sabour, Ramezan Pour and Yavari, section III). Every device is sg13_lv, for 1.08 to 1.32 V and
-20 to 85 C.

```
            S1 (bootstrap)        Cs 2 x 0.5 pF         OTA + booster
  inp ───────o/o────┬──────────────||──────┬──────────[-]        ┌──── outp
                    │                      │            >──┬─────┤
                    └──o/o──┐        S1e ──┴── vcmi    [+] │     │
                   S2 (bootstrap)                          │   CMFB (SC, Cc, Cr)
                            └──────────────────────────────┘     │
  inn ───────  the same on the other side  ──────────────────────┴──── outn
  clk ── clkgen (p1, p1e, p2, lclk) ── latch (StrongARM, ten) ── cmp
  ibias ── bias (cascoded mirrors, vcmi, cascode gates, vcmref, vocm)
```

## Blocks

| Cell | Form | Contents |
|---|---|---|
| `bias` | xschem, `cells/bias.sch` | wide-swing cascoded NMOS mirrors from the 10 uA bench current, the PMOS diode that sets `vcmi`, cascode gates, CMFB reference, `vocm` divider |
| `ota` | xschem, `cells/ota.sch`, typed out by `cells/ota_sch.py`; drawn by `layout/ota.tcl` | M1/M2 tail-less PMOS pair, M3/M4 sinks, R1/R2, booster (R3/R4, M13 to M17), seven-bit balance trim beside M15/M16, cascoded push-pull output (M5 to M12) |
| `cmfb` | xschem, `cells/cmfb.sch`; drawn by `layout/cmfb.tcl` | switched-capacitor CMFB, sense caps Cc and refresh caps Cr |
| `bootstrap` | xschem, `cells/bootstrap.sch`, typed out by `cells/bootstrap_sch.py` | one bootstrapped NMOS switch, used for S1p, S1n, S2p and S2n |
| `sampler` | xschem, `cells/sampler.sch`, typed out by `cells/sampler_sch.py` | Cs, the bottom-plate switches S1e, the output reset switch |
| `clkgen` | xschem, `cells/clkgen.sch`, typed out by `cells/clkgen_sch.py` | non-overlapping phases and the latch clock from kit standard cells |
| `latch` | xschem, `cells/latch.sch`, typed out by `cells/latch_sch.py` | StrongARM comparator with two input pairs and an SR output latch |
| `hokamp` | SPICE, `top/hokamp.spice` | the level above, wiring the leaves |
| `sequencer` | SystemVerilog, `rtl/sequencer.sv` | test sequence and pass word, outside the macro, co-simulated through d_cosim |

## Layout

The core, `ota` and `cmfb`, is drawn by short Magic Tcl scripts that place the kit's devices from
Magic's generators and draw straight wires. `layout/common.tcl` holds their shared steps: a row of
devices between two channels of metal3 tracks, each terminal climbing on metal2 to the track that
the script assigns to its net, metal4 links between channels, and the wide supply straps with a via
array at each tie strip. The scripts name every track and link by hand. No GDS is committed, and
`make layout` writes it to `build/layout`.

| Cell | Area | Matching |
|---|---|---|
| `ota` | 16814 um² | M1, M2, M15 and M16 are one array of 5u/0.5u units in two rows, the second being the first reversed, so every device has its centroid at the centre of the array and the same spread. M13 and M14 take the row ends crosswise, outside the dummies. M3/M4 are in ABBA groups on the left and BAAB on the right with transistor dummies, R1/R2 are two ABBA units each between them, and R3/R4 are 32 segments each in ABBA and BAAB groups with dummies. Each net of a differential pair is drawn as the mirror image of the other, and the metal4 links run in lanes beside the array. The trim's code and complement halves mirror each other about the centre |
| `cmfb` | 1910 um² | CC1, CR1, CR2 and CC2 stand in one row in that order, so both pairs have their centroid at the centre and each capacitor sees the same neighbours as its partner. A sense-sized dummy on vss closes each end. The shared tracks and rails run from edge to edge, so that the tracks of each side have the same neighbours |

![ota layout](doc/ota_layout.png)

The benches of `signoff/hokamp.toml` simulate the extracted `ota` and `cmfb` made in the same run.
Magic extracts each finger as a device of its own, which made the whole-circuit benches about three
times slower, so `layout/fingers.py` joins the fingers of every unmatched schematic device into one
instance of one finger's width with m equal to the finger count (ng = 1 keeps the kit's gate fringe
capacitance whole) and junctions per finger. The fingers and units of the matched devices are never
averaged: identical ones (same nets, orientation, size and junctions) share one line with m equal to
their count, which is exact at a corner, and the trim search, the one bench that draws mismatch,
splits every such line back into instances of their own for their own mismatch draws. That joined netlist is the `extracted` netlist
of the ota cell, and the sign-off holds it to the schematic and to Magic's capacitance.
`layout/rules.py` measures two kit rules of its own on every drawn cell, LU.b (20 um from any N+
area outside a well to a substrate tie) and the spacing beside wide metal.
`measure/pairs.py` reads each extracted cell and compares the wiring capacitance of the two nets of
every differential pair, and of each net to vrep or to the CMFB's references, and `make pairs` fails
where a pair differs by more than 1% or 0.3 fF, whichever is larger. The pairs are inp/inn, a/b,
outp/outn, x9/x10, x11/x12, m7/m8 and the inner nodes of the R3/R4 chains in the ota, and outp/outn,
r1b/r2b and r1t/r2t in the cmfb.

## Pins

| Pin | Type | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `inp`, `inn` | analog in | 0.8 Vppd full scale, common mode equal to `vocm`. Sampled when the top-plate switches open, just after the rising edge of `clk`. An input that steps must not change before then, and the benches move it 12.5 ns after the edge |
| `outp`, `outn` | analog out | held output, valid 20 ns after the hold edge until the end of hold, 1 pF load per side |
| `vocm` | analog out | VDD/2 from an rppd divider, the input common mode for the driver (must be buffered) |
| `ibias` | analog in | 10 uA sourced into the pin |
| `clk` | digital in | 20 MHz, 50% duty, low samples and high holds |
| `trim0` to `trim6` | digital in | booster balance trim, static, code 64 is nominal, found for each part at 1.2 V and 27 C |
| `ten` | digital in | test enable, clocks the latch at the end of each hold |
| `thp`, `thn` | analog in | latch threshold pair |
| `cmp` | digital out | latch decision, high when `outp - outn` exceeds `thp - thn` |

## Results

Every figure below comes from one `bash .ci/run` (that is, `make test`) of commit 22888cd in a
fresh clone with an empty HOME, on 2026-12-26. cmfb and ota ended `SIGNOFF PASS`, and hokamp ended
`SIGNOFF OPEN`, exit 0: every row that failed is on the pending list, and the planted faults were
caught (three in hokamp, one in ota). The run took 20 min 46 s on 8 cores and 120.7 CPU-minutes
(user time), inside the aims of 30 minutes and 180 CPU-minutes, with no other simulation sharing
the machine. The ota and the cmfb are simulated as drawn and extracted (capacitance only, the ota's
unmatched fingers joined into one finger's width with m equal to the count, and identical matched
fingers on one line with m equal to their count), and the bias, bootstrap, sampler, clkgen and
latch on their schematics with estimated wire loads. The logic rows come from Icarus and from the
sequencer's OpenROAD flow, which times its own slow and fast corners. The table is written by
`doc/tables.py` from the run's `spec/values.csv` and `spec/table.md`, and rows with one value hold
at tt alone.

<!-- begin rows: written by doc/tables.py from a sign-off run -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Status |
|---|---|---|---|---|---|---|---|
| Differential DC gain, OTA with booster and CMFB, 1 pF per output | at least 45 | 50.13 | 47.20 | 52.57 | 52.27 | dB | met |
| Unity-gain frequency, 1 pF per output | at least 120 | 193.2 | 142.8 | 189.4 | 253.1 | MHz | met |
| Phase margin of the differential hold loop | at least 60 | 67.53 | 70.92 | 65.59 | 64.23 | deg | met |
| Phase margin of the common-mode feedback loop | at least 45 | 92.48 | 93.09 | 92.71 | 92.28 | deg | met |
| DC CMRR, worst of 30 mismatch samples | at least 50 | 60.239 (tt sample 22) |  |  |  | dB | met |
| DC CMRR, worst of 30 mismatch samples, stretch | at least 60 | 60.239 (tt sample 22) |  |  |  | dB | met (stretch) |
| Booster inversion gain, sense node to replica gates | at least -1.1, at most -0.9 | -0.971 | -0.9711 | -0.9729 | -0.9697 | V/V | met |
| Replica transconductor gm over input-pair gm | at least 0.9, at most 1.1 | 1.038 | 1.032 | 1.036 | 1.049 | ratio | met |
| Slew rate of the rising differential output in hold, 1 pF per output | at least 200 | 287.5 | 203.4 | 271.2 | 384.7 | V/us | met |
| Slew rate of the falling differential output in hold, 1 pF per output | at least 200 | 286.6 | 202.8 | 270.9 | 384.0 | V/us | met |
| Error of a 0.8 V differential step 20 ns after the hold edge, of its final value | at most 0.1 | 0.03274 | 0.04959 | 0.02789 | 0.02332 | % | met |
| SFDR at 0.8 Vppd and 1.09375 MHz, 128 samples at 20 MS/s | at least 60 | 93.12 | 82.21 | 94.13 | 100.2 | dB | met |
| Supply power at 1.2 V, booster, CMFB, bias, clocks and latch included | at most 1.2 | 1.034 |  |  |  | mW | met |
| Held output against the sampled input, whole circuit, typical corner | at most 8 | 2.125 |  |  |  | mV | met |
| Held output against the sampled input, whole circuit | at most 8 | 2.125 | 2.816 | 1.644 | 1.798 | mV | met |
| Settling of bias and output common mode after a supply ramp | at most 5 | 1.397 | 1.397 | 1.347 | 1.347 | us | met |
| Pass word of the co-simulated test sequence, both full-scale steps | at least 3, at most 3 | 3 | 3 | 3 | 3 | code | met |
| Model against extracted transistors, every held sample of the step bench | at most 2 | 0.5726 | 0.435 | 0.7304 | 0.6866 | mV | met |
| SFDR of the model, 4096 points at 20 MS/s, slow corners | at least 66 |  | 82.38 | 92.87 |  | dB | met (stretch) |
| Failures of the sequencer's self-checking bench around the model | at most 0 | 0 |  |  |  | count | met |
| Unknown outputs of the sequencer after reset in Icarus | at most 0 | 0 |  |  |  | count | met |
| Routing and DRC violations of the sequencer's OpenROAD flow | at most 0 | 0 |  |  |  | count | met |
| Worst setup slack of the sequencer at the slow corner, 5% derate | at least 0 | 14.11 |  |  |  | ns | met |
| Worst hold slack of the sequencer at the fast corner, 5% derate | at least 0 | 0.1258 |  |  |  | ns | met |
| Worst drain-source voltage of any bootstrap device over the step sequence | at most 1.5 | 1.252 | 1.143 | 1.159 | 1.361 | V | met |
| Held output noise, differential rms, OTA from .noise in the hold loop from 1 kHz plus kT/C, estimate | at most 340 | 368.8 |  |  |  | uV | missed |
| Held output noise at every corner, the same estimate, printed beside the typical row | at most 340 | 368.8 | 372.4 | 316.5 | 368.0 | uV | missed (stretch) |
| Worst gate-source, gate-drain or drain-source voltage of any device of the own cells, step sequence | at most 1.5 | 1.254 | 1.143 | 1.164 | 1.369 | V | met |
| Worst drain-bulk or source-bulk voltage of any device of the own cells, step sequence | at most 1.6 | 1.898 | 1.74 | 1.743 | 2.056 | V | missed |
| Worst gate-source, gate-drain or drain-source voltage of any device of the own cells, test sequence | at most 1.5 | 1.317 | 1.181 | 1.187 | 1.448 | V | met |
| Worst drain-bulk or source-bulk voltage of any device of the own cells, test sequence | at most 1.6 | 1.902 | 1.742 | 1.744 | 2.059 | V | missed |
| Settled output common mode of the whole circuit against vocm, last hold of the hold bench | at least -20, at most 20 | 4.594 | 0.2477 | -0.4728 | 9.907 | mV | met |
| Least drain margin (Vds - Vdsat) of any ota output-stage device, outputs forced to 0 and +-0.4 V differential at vocm | at least 50 | 52.10 | 7.537 | 41.42 | 92.18 | mV | missed |
| Largest error of a bias mirror branch against its share of the bench current | at most 5 | 0.8354 | 0.6449 | 0.869 | 2.096 | % | met |
<!-- end rows -->

Four rows of the project's own stand unmet on `signoff/pending` with their figures: the noise
estimate at tt (368.8 uV against 340 uV), both junction-stress rows (the drain of the bootstrap
cascode M8 on the boosted gate, 2.06 V at ff_cold against 1.6 V) and the output-leg margin at the
swing peaks (7.5 mV at ss_hot and 41.4 mV at ss_cold against 50 mV). Each has its attempts in
`doc/design_notes.md`. The worst CMRR of the 30 samples is 60.24 dB (sample 22), so the stretch
row is met in this run where the earlier run read 59.6 dB (sample 10). The circuit did not change
between them: the trim search now splits every finger into an instance of its own before it draws
mismatch, so the samples are other draws of the same statistics. Each sample is trimmed at tt
(1.2 V, 27 C), where the CMRR rows hold. The trimmed CMRR at the ends of the supply and
temperature range is not characterized, and a code found at 1.2 V and 27 C is not guaranteed to
keep every part above 50 dB there. The untrimmed held offset is not bounded by a row. Over 30
mismatch samples at tt on the schematic netlists (`make mismatch` on commit 407a694) it has a sigma
of 8.07 mV and a worst sample of -27.23 mV. Power counts the whole supply current with the test
mode on, the 10 uA bench current and its mirror included.

The slew rows give the largest rate of change of `outp - outn`, the steepest slope on a 10 ps grid
between 20% and 80% of the 0.4 V transition, and the step bench also prints each output's own rates.
The average slope from 10% to 90% is lower, because the transition ends in linear settling, and at
ss_hot it is 141.5 V/us rising and 140.8 V/us falling (the record of `signoff sim
signoff/hokamp.toml step --corner ss_hot` on commit 407a694, ota and cmfb extracted). The slew at ss_hot (203 V/us) keeps
1.4% above its row, because R1/R2 were shortened to 5 um for the hold-loop margin at ff_cold.

The planted faults are caught, each in a copy of the project:

| Fault | Caught by | Figure under the fault |
|---|---|---|
| the second M14 unit of the array drawn as a dummy (`tests/faults/one_unit_m14.patch`) | `booster_inversion` | -1.324 to -1.305 V/V over the four corners |
| S1e of one side at half width (`tests/faults/s1e_half_width.patch`) | `model_agreement` | 6.76 to 9.13 mV over the four corners |
| one column of the ota's array drawn as M15 in place of M16 (`tests/faults/ota_array_unit.patch`) | LVS of `signoff/ota.toml` | |
| the sequencer's window sign switched one edge early (`tests/faults/window_sign_early.patch`) | `logic_bench` | 6 failures |

The sign-off run also runs the `noise` bench, whose rows are above.

Each drawn cell also passes its own configuration, with zero DRC errors in the kit's KLayout deck,
an LVS match and C-only extraction.

| Configuration | Row | tt | ss_hot | ff_cold | Area | Wiring |
|---|---|---|---|---|---|---|
| `signoff/ota.toml` | open-loop DC gain of the ota alone, ≥ 45 dB | 49.45 | 47.34 | 51.09 | 16814 um² | 1228 fF |
| `signoff/cmfb.toml` | settled common-mode error, ≤ 10 mV | 4.12 | 2.68 | 7.04 | 1910 um² | 80 fF |

The datasheet, `doc/datasheet.md`, gives the pins, the timing, the noise estimate, the offset over
mismatch, the test mode, the model and the area.

## Use

The sign-off tool `signoff` must be installed (it is not part of this repository), together with
ngspice, xschem, Magic, KLayout and its Python module, Verilator, Icarus Verilog, Yosys, OpenROAD,
OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists and draws the cells, and simulates the whole circuit at tt, printing each held sample against its sampled input |
| `make test` | netlists and draws the cells, builds the sequencer's d_cosim library, builds and lints the model, runs the measurement, layout and logic tests, the project's own rule check and the pair check, then `signoff run` on `signoff/cmfb.toml`, `signoff/ota.toml` and `signoff/hokamp.toml` |
| `make layout` | runs the Magic scripts into `build/layout` |
| `make pairs` | extracts the ota and the cmfb and compares the wiring capacitance of each differential pair |
| `make pictures` | renders `doc/ota_layout.png` and `doc/cmfb_layout.png` from the drawn cells and `doc/sequencer_layout.png` from the routed sequencer, and plots the step response and the CMRR over the mismatch samples from the last sign-off run in `build/signoff/hokamp` |
| `make area` | the drawn cells' outlines and the other blocks estimated from their devices, into `build/area/table.md` |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow`, with its violations and slack at the slow and fast corners |
| `make model` | builds the real-number model with its testbenches in Icarus and lints it with Verilator |
| `make crossings` | outside CI, every block's shortest bench at the corner crossings (`doc/crossings.md`) |
| `make seq_bench` | the sequencer's self-checking testbench around the real-number model, in Icarus |
| `make seq_reset` | the sequencer's reset test in Icarus |
| `make cm_step` | outside CI, a 40 mV step of the input common mode at tt on the extracted ota and on the schematic |
| `make mismatch` | outside CI, the untrimmed offset over 30 and the SFDR over 10 fixed-seed mismatch samples at tt, on the schematic |

`bash .ci/run` installs what the tests use and runs `make test`. The run of commit 22888cd took 20 min 46 s on 8 cores and 120.7 CPU-minutes, inside the aims of 30 minutes and 180 CPU-minutes.

## Documents

| File | Contents |
|---|---|
| `doc/datasheet.md` | the reference manual: pins, operation, characteristics at each corner, noise, offset, test mode, model, sequencer logic and area |
| `doc/design_review.rst` | the failing cases found by reviewing the plan and the landed circuit, and the test of each |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |
| `doc/crossings.md` | the corner crossings run outside CI, with their figures |
| `doc/mismatch.md` | the mismatch runs outside CI: untrimmed offset and SFDR |
| `doc/ota_layout.png`, `doc/cmfb_layout.png` | the drawn cells |
| `doc/sequencer_layout.png` | the routed sequencer |
| `signoff/pending` | every row, part and fault not met or not built yet, with its reason |
