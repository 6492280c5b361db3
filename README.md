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
the script assigns to its net, and metal4 links between channels. The scripts name every track and
link by hand. No GDS is committed, and `make layout` writes it to `build/layout`.

| Cell | Area | Matching |
|---|---|---|
| `ota` | 16125 um² | M1, M2, M15 and M16 are one common-centroid array of 5u/0.5u units (two rows of `ABCDDCBAABCDDCBA`) with a dummy at each end, and M13 and M14 are the outer units of those rows. M3/M4 are interdigitated in ABBA groups with dummies, R1/R2 sit between them, and R3/R4 are 32 interleaved 30 um segments each with dummies. The trim's code and complement halves mirror each other about the centre |
| `cmfb` | 1204 um² | CR1, CC1, CC2 and CR2 are placed mirror-symmetric about the centre, so each pair sees the same surroundings |

![ota layout](doc/ota_layout.png)

The benches of `signoff/hokamp.toml` simulate the extracted `ota` and `cmfb` made in the same run.
Magic extracts each finger as a device of its own, which made the whole-circuit benches about three
times slower, so `layout/fingers.py` joins the fingers of every schematic device into one device
with their summed width and junction areas, and keeps repeated unit instances apart for their own
mismatch draws. That joined netlist is the `extracted` netlist of the ota cell, and the sign-off
holds it to the schematic and to Magic's capacitance. `layout/rules.py` measures two kit rules of
its own on every drawn cell, LU.b (20 um from any N+ area outside a well to a substrate tie) and the
spacing beside wide metal.

## Pins

| Pin | Type | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `inp`, `inn` | analog in | 0.8 Vppd full scale, common mode equal to `vocm` |
| `outp`, `outn` | analog out | held output, valid 20 ns after the hold edge until the end of hold, 1 pF load per side |
| `vocm` | analog out | VDD/2 from an rppd divider, the input common mode for the driver (must be buffered) |
| `ibias` | analog in | 10 uA sourced into the pin |
| `clk` | digital in | 20 MHz, 50% duty, low samples and high holds |
| `trim0` to `trim6` | digital in | booster balance trim, static, code 64 is nominal |
| `ten` | digital in | test enable, clocks the latch at the end of each hold |
| `thp`, `thn` | analog in | latch threshold pair |
| `cmp` | digital out | latch decision, high when `outp - outn` exceeds `thp - thn` |

## Test mode

The test sequencer, `rtl/sequencer.sv`, runs on the macro's 20 MHz clock. It steps the hold through
a positive and a negative full-scale input and has the latch compare each held step with a window
threshold 40 mV inside and 40 mV outside its full-scale level. A step passes only when the latch goes
high against the inner threshold and stays low against the outer one.

| Pin | Direction | Description |
|---|---|---|
| `clk` | in | the macro's clock |
| `rst_n` | in | asynchronous reset, active low |
| `start` | in | starts a sequence when it is high at a rising edge in `IDLE`, and must fall before another sequence can start |
| `cmp` | in | the latch output, produced at the falling edge that ends a hold and kept through the next hold |
| `ten` | out | test enable to the macro, which clocks the latch |
| `in_negative` | out | input select, +0.4 V differential when low and -0.4 V when high |
| `th_negative`, `th_upper` | out | threshold select, `thp - thn` = ±0.36 V or ±0.44 V (negative when `th_negative` is high, 0.44 V when `th_upper` is high) |
| `sout` | out | pass word, msb first, one bit a clock while `frame` is high |
| `frame` | out | high for the two bits of the word |
| `done` | out | high from the edge after the word until `start` falls |

An input selected at one rising edge is sampled in the low phase after it and held from the next
edge, the latch compares it at the falling edge that ends that hold, and the sequencer reads `cmp`
at the rising edge after. The threshold select therefore runs one edge behind the input select.
Edges are counted from the one at which `start` is first seen high.

| Edge | State | `cmp` read at this edge | Set at this edge |
|---|---|---|---|
| 0 | `IDLE` | | `ten` high, +FS input, threshold +0.36 V |
| 1 | `FILL` | | |
| 2 | `POS_LOWER` | +FS against +0.36 V, must be high | -FS input, threshold +0.44 V |
| 3 | `POS_UPPER` | +FS against +0.44 V, must be low | threshold -0.36 V |
| 4 | `NEG_LOWER` | -FS against -0.36 V, must be low | threshold -0.44 V |
| 5 | `NEG_UPPER` | -FS against -0.44 V, must be high | `ten` low, +FS input, `frame` high, msb on `sout` |
| 6 | `SHIFT_LOW` | | lsb on `sout` |
| 7 | `FINISHED` | | `frame` low, `done` high |

The msb of the pass word is the negative step and the lsb the positive one, so a macro that holds
both steps inside their windows gives 3.

The `testmode` bench runs the sequencer in ngspice through d_cosim, built by Verilator with
ngspice's vlnggen script into `build/cosim/sequencer.so`. A wrapper, `benches/sequencer_cosim.sv`,
packs the inputs into one vector and the outputs into another, because vlnggen reorders ports. The
d_cosim outputs are delayed by 12.5 ns, so the input select moves in the middle of a hold as in the
step bench. The thresholds are placed about the output common mode taken in the last 5 ns of each
hold, because the latch trip point moves by about 1.9 mV per mV of difference between the two
common modes. The `seq_bench` testbench runs the sequencer around the real-number model in Icarus
with the nine models below, and `seq_reset` counts the sequencer's outputs that are unknown after
reset is asserted with every input unknown and after it is released with the clock running.

| Model | Held step | Pass word |
|---|---|---|
| nominal | ±397.2 mV | 3 |
| gain 2 (`SCALE` = 2.0) | ±794.1 mV | 0 |
| offset 60 mV (`OFFSET_V` = 0.06) | +457.2 mV, -337.2 mV | 0 |
| offset -60 mV | +337.2 mV, -457.2 mV | 0 |
| gain 1.08 | ±429.0 mV | 3 |
| gain 1.12 | ±444.9 mV | 0 |
| gain 0.85 | ±337.6 mV | 0 |
| gain 0.9, offset 50 mV | +407.5 mV, -307.5 mV | 1 |
| gain 0.9, offset -50 mV | +307.5 mV, -407.5 mV | 2 |

Each model runs the sequence twice, and every wrong word, a frame of other than two cycles, `done`
out of place, `sout` high outside the frame or `ten` high after `done` counts as one failure.

## Results

Every figure below comes from one `bash .ci/run` (that is, `make test`) of commit 931daec in a fresh
clone with an empty HOME, on 2026-12-25. The ota and the cmfb are simulated as drawn and extracted
(capacitance only, the ota's fingers joined into the schematic's devices), and the bias, bootstrap,
sampler, clkgen and latch on their schematics with estimated wire loads. CMRR is the worst of 30
fixed-seed mismatch samples at tt after the trim search, and its untrimmed figure over the same
samples runs from 21.7 to 52.1 dB (trim codes 30 to 108). Power counts the whole supply current with
the test mode on, the 10 uA bench current and its mirror included. The slew rows read the
differential output `outp - outn`, as is usual for a fully-differential amplifier, and the step
bench also prints each output's own rates (`slew_outp_rise_vus` and the others).

| Row | Specification | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Differential DC gain | ≥ 45 dB | 50.55 | 48.20 | 53.49 | 52.46 | `ota_ac` |
| Unity-gain frequency, 1 pF per output | ≥ 120 MHz | 216.2 | 170.5 | 223.5 | 267.5 | `ota_ac` |
| Hold-loop phase margin | ≥ 60 deg | 65.67 | 67.97 | 62.07 | 63.63 | `loop_ac` |
| CMFB-loop phase margin | ≥ 45 deg | 90.87 | 91.19 | 91.26 | 90.91 | `loop_ac` |
| Booster inversion gain | -1.1 to -0.9 | -0.971 | -0.971 | -0.973 | -0.970 | `booster` |
| Replica gm over input-pair gm | 0.9 to 1.1 | 1.038 | 1.032 | 1.036 | 1.049 | `booster` |
| Slew rate, rising | ≥ 200 V/us | 296.0 | 247.2 | 365.6 | 349.4 | `step` |
| Slew rate, falling | ≥ 200 V/us | 294.4 | 245.7 | 364.8 | 347.3 | `step` |
| Step error 20 ns after the hold edge | ≤ 0.1 % | 0.043 | 0.078 | 0.082 | 0.021 | `step` |
| SFDR, 0.8 Vppd at 1.09375 MHz, 128 samples | ≥ 60 dB | 91.4 | 81.6 | 65.6 | 94.0 | `sfdr` |
| Held error, eight samples | ≤ 8 mV | 2.03 | 2.42 | 2.29 | 1.82 | `hold` |
| Start-up after a 1 us supply ramp | ≤ 5 us | 1.397 | 1.397 | 1.397 | 1.397 | `startup` |
| DC CMRR, worst of 30 trimmed mismatch samples | ≥ 50 dB | 60.43 | | | | `ota_cmrr` |
| DC CMRR, stretch | ≥ 60 dB | 60.43 | | | | `ota_cmrr` |
| Supply power at 1.2 V | ≤ 1.2 mW | 0.938 | | | | `sfdr` |
| Bootstrap drain-source voltage, worst device (the project's own row) | ≤ 1.5 V | 1.256 | 1.145 | 1.161 | 1.370 | `stress` |

Each drawn cell also passes its own configuration, with zero DRC errors in the kit's KLayout deck,
an LVS match and C-only extraction.

| Configuration | Row | tt | ss_hot | ff_cold | Area | Wiring |
|---|---|---|---|---|---|---|
| `signoff/ota.toml` | open-loop DC gain of the ota alone, ≥ 45 dB | 50.55 | 48.20 | 52.46 | 16125 um² | 1083 fF |
| `signoff/cmfb.toml` | settled common-mode error, ≤ 10 mV | 4.19 | 2.76 | 7.27 | 1204 um² | 58 fF |

Every binding row that has a bench is met at every corner with the core extracted, and so is the
stretch CMRR row, by 0.43 dB. The extracted step error at ss_hot and ss_cold (0.078% and 0.082%)
and the SFDR at ss_cold (65.6 dB, where the largest spur is neither the second nor the third
harmonic) are inside their rows but outside the design targets of 0.05% and 66 dB. The planted
faults are caught: the M14 fault moves the booster inversion gain to -1.30 to -1.32, and the layout fault of
the ota configuration fails LVS. The model and the sequencer's OpenROAD flow are not built yet, so
their rows are not measured. Rows still open, with their reasons, are in `signoff/pending`, and the
mismatch runs outside CI are in `doc/mismatch.md`.

The test-mode and logic rows have not been through a CI run yet. Their figures come from `signoff
sim signoff/hokamp.toml BENCH --corner C`, one bench and corner at a time, with the ota and cmfb
extracted and the other blocks on their schematics. Each `testmode` run took 5 to 5.5 minutes on one
core. The held values are read 22 ns after the hold edge and the thresholds just before the falling
edge at which the latch compares.

| Reading | Threshold | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| +FS, first hold (mV) | +360 | 397.75 | 397.30 | 400.06 | 397.97 |
| +FS, second hold (mV) | +440 | 397.75 | 397.30 | 400.12 | 397.96 |
| -FS, first hold (mV) | -360 | -397.76 | -397.21 | -397.14 | -398.06 |
| -FS, second hold (mV) | -440 | -397.94 | -397.47 | -397.40 | -398.21 |
| Threshold less output common mode (mV) | | -0.13 to -0.32 | -0.23 to -0.49 | -0.42 to -0.75 | -0.09 to -0.23 |
| Pass word, 3 required | | 3 | 3 | 3 | 3 |

`seq_bench` gives 0 failures and `seq_reset` 0 unknown outputs, against 0 allowed for each. The
sequencer fault (the window sign switched one edge early, `tests/faults/window_sign_early.patch`)
gives 6 failures in `seq_bench` when applied to a copy, which `tests/test_logic.py` checks. The
`signoff run` of that fault has not been made.

## Sequencer flow

The test sequencer (`rtl/sequencer.sv`) is synthesized, placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2, used where it is installed (`$FLOW_HOME`). The design's
settings are in `flow/config.mk` and its constraints in `flow/sequencer.sdc`. Yosys reads the
SystemVerilog through its slang front end. The flow repairs the slow and fast corners together with
a hold margin of 0.1 ns, builds the clock tree in clusters of at most 8 sinks (the fanout limit of
the kit's Liberty), routes on a 0.48 um by 0.42 um track grid and fills the rows with filler cells
only. The stock flow inserts fill after detailed routing, and the kit's decaps draw Metal1 inside the
row that the router never saw.

`make flow` runs `flow/seq_flow.py`. It clears `build/flow`, runs the flow on two cores to the
filled layout and times the result again, one OpenROAD session for each corner, from the kit's
Liberty, wiring extracted by the flow's OpenRCX rules and the same SDC. Both corners take a derate
of 0.95 early and 1.05 late on cells and nets. The violation count adds the detailed router's DRC
markers (held to the count in its log), the nets that break the antenna rule and the nets left
unrouted. The script prints each figure as `name = value` and exits non-zero, printing no figure,
when a step fails or a report is missing or cannot be read. It is the `seq_flow` bench of
`signoff/hokamp.toml`.

| Check | Liberty | Wiring |
|---|---|---|
| setup and recovery | slow, 1.08 V, 125 C | extracted RC scaled by 1.1 |
| hold and removal | fast, 1.32 V, -40 C | extracted RC scaled by 0.9 |

The clock is 20 MHz on `clk`. Port delays count from the clock edge at the `clk` pin.

| Port | Edge | Max | Min | Reason |
|---|---|---|---|---|
| `start`, `rst_n` | rising | 10 ns | 0 ns | driven by the tester |
| `cmp` | falling | 10 ns | 0 ns | the latch decides at the falling edge that ends the hold |
| `in_negative`, `sout`, `frame`, `done` | rising | 10 ns | 0 ns | read by the bench and the tester at the next rising edge |
| `th_negative`, `th_upper` | falling (max), rising (min) | 10 ns | 0 ns | steady while the latch decides |
| `ten` | falling (max), rising (min) | 2 ns | 0 ns | gates the latch clock while `clk` is low |

The figures below come from one `signoff sim signoff/hokamp.toml seq_flow --corner tt` run on
2026-12-25 of commit 056316e. The flow and both timing sessions took 53 s on two cores. Every rerun,
one of them in a fresh clone, gave the same figures, and two runs in place wrote the same DEF.

| Row | Specification | Figure | Worst path |
|---|---|---|---|
| Routing, DRC, antenna and unrouted-net violations | 0 | 0 | |
| Worst setup slack, slow corner | ≥ 0 ns | 14.113 ns | `th_negative` register to its port, against the falling edge |
| Worst hold slack, fast corner | ≥ 0 ns | 0.126 ns | `state` register to `state` register |

The routed sequencer has 75 cells with 1457 um² of cell area in a 100.3 um square die, most of
which is the margin taken by the core power ring.

| Cells | Count | Area |
|---|---|---|
| flip-flops (`sg13g2_dfrbpq_1`) | 19 | 930.8 um² |
| logic gates | 35 | 348.4 um² |
| clock tree | 6 | 50.8 um² |
| port buffers and hold delays | 15 | 127.0 um² |

The flow's own KLayout deck (`sg13g2_minimal`, its `drc` target), run once outside the script,
reports only the 15 density rules of Activ, GatPoly and Metal1 to TopMetal2, which hold
over a whole chip and not over a block this small.

![routed sequencer](doc/sequencer_layout.png)

## Model

`model/hokamp_model.sv` is a real-number SystemVerilog model of the sample-and-hold for records that
are too long for the transistors, such as the 4096-point spectrum and the test-mode sweeps. It samples
`vin` at the rising edge of `clk` and holds the level v that the flip-around loop settles to for the
sampled input x, where v (1 + 1/(A0·BETA)) + CUBIC·v³/BETA = x·SCALE, and adds OFFSET_V and
ACM·`vcm_in`. While the loop settles, the top plates carry BETA times the difference of input and
output, and R3/R4 drain part of that charge with the time constant LEAK_S (Cs·R3), so the level is
taken for the input less BETA/LEAK_S times the integral of that difference. The output leaves reset
at zero, jumps by the charge-sharing fraction (1 - BETA)/(2 - BETA) of the level when S2 closes,
slews at SLEW_VUS and settles with τ = 1/(2π·BETA·GBW_HZ). The model evaluates these closed forms
at every nanosecond of hold, reads zero while `clk` is low, and latches `cmp` = `vout` > `threshold`
at each falling edge while `ten` is high. It leaves out the common-mode loop, the non-overlap delay
of about 1.2 ns before S2 closes and the ringing of the 65 degree loop. `make model` builds it with
its two testbenches in Icarus and lints it with Verilator.

| Port | Direction | Description |
|---|---|---|
| `clk` | in | low samples, high holds |
| `ten` | in | test enable, the latch compares at each falling edge of `clk` |
| `vin` | in, real | differential input, V |
| `vcm_in` | in, real | input common mode less its nominal level, V |
| `threshold` | in, real | latch threshold `thp` - `thn`, V |
| `vout` | out, real | differential held output, V, zero while the output is reset |
| `cmp` | out | latch decision, kept while `ten` is low |

| Parameter | Meaning | Taken from |
|---|---|---|
| `A0` | DC gain of the ota | `benches/model_ota.sp`, ac at 1 Hz on the open-loop fixture of `ota_ac` |
| `GBW_HZ` | unity-gain frequency with 1 pF per output | `benches/model_ota.sp`, the same ac run |
| `SLEW_VUS` | differential slew rate, mean of both edges | `benches/model_slew.sp`, a 0.25 V input step into 1 pF plus 0.24 pF per output, steepest slope from 20% to 80% of 0.4 V |
| `ACM` | common-mode to differential gain of the hold, -Acd·BETA/(1 + A0·BETA) | `benches/model_ota.sp`, Acd of the ota at 10 Hz |
| `BETA`, `LEAK_S` | feedback factor and Cs·R3 | `benches/model_beta.sp`, top plates over outputs at 10 kHz in the hold loop of `loop_ac`, fitted to jωCs·R3/(1 + jω(Cs + Cp)·R3) |
| `OFFSET_V`, `CUBIC` | output offset and third-order input error of the ota | `benches/model_ota.sp`, a dc sweep of the output difference from -0.44 to 0.44 V, least squares on the input beyond vout/A0 |
| `SCALE` | gain of the hold, 1 except in the test-mode sweeps | |

The command bench `model` makes every parameter at its corner, runs the deck of the `step` bench
(`benches/step.sp`) on the same netlists, and runs the model on the hold sequence of that deck, with
each held sample read 22 ns after its hold edge. `agree_mv` is the worst difference between the model
and the transistors over the held samples that the `step` bench reads (the two stretched holds at
825 ns and 1170 ns). The sixteen periods before them warm up the CMFB from its preset, which the model
does not carry, so they are listed in `model_step.txt` of the run folder and not compared. The bench
then runs the model for 4096 samples of 0.8 Vppd at 20 MS/s with 223 cycles (1.0889 MHz) and prints
the SFDR of its held values, and it sweeps SCALE and OFFSET_V through the two full-scale steps of the
test mode against the latch window of 0.36 V to 0.44 V (`testmode_sweep.txt`). The pass edges are
the first and last swept values at which both steps pass, at steps of 0.001 and 0.5 mV.

The figures below are model against extracted layout: the ota and the cmfb are extracted (capacitance
only) and the other blocks are schematics, from `signoff sim signoff/hokamp.toml model --corner C`
of commit d84bcb9, one corner to a run and two runs at a time. The CPU time is that of the whole
bench on one core, almost all of it the transistor step deck, on a machine shared with other runs.
Earlier runs of the same bench with less load took 4 min 45 s to 5 min 21 s.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `agree_mv`, model against transistors, ≤ 2 mV | 0.272 | 0.283 | 1.572 | 0.273 |
| `sfdr_db`, 4096 points, stretch ≥ 66 dB at ss_hot and ss_cold | 91.8 | 82.0 | 94.4 | 95.4 |
| `gain_db` | 50.55 | 48.20 | 53.49 | 52.46 |
| `gbw_mhz` | 216.2 | 170.5 | 223.5 | 267.5 |
| `slew_vus` | 315.0 | 246.9 | 344.6 | 384.8 |
| `acm` | 9.18e-4 | 7.41e-4 | 8.30e-4 | 1.23e-3 |
| `beta` | 0.781 | 0.801 | 0.795 | 0.759 |
| `leak_ns` (Cs·R3) | 492 | 601 | 590 | 396 |
| `offset_mv` | -0.069 | -0.057 | -0.053 | -0.096 |
| `cubic` (1/V²) | 4.63e-4 | 1.50e-3 | 3.62e-4 | 3.02e-4 |
| `pass_scale_min` to `pass_scale_max` | 0.905 to 1.105 | 0.906 to 1.107 | 0.904 to 1.104 | 0.905 to 1.105 |
| `pass_offset_min_mv` to `pass_offset_max_mv` | -37.5 to 37.5 | -37.0 to 37.0 | -38.0 to 38.0 | -38.0 to 38.0 |
| CPU time of the bench | 6 min 1 s | 5 min 34 s | 6 min 52 s | 6 min 57 s |

The SFDR of the model is within 1.5 dB of the 128-point `sfdr` bench on the transistors at tt, ss_hot
and ff_cold. At ss_cold the held samples of the transistors carry an offset of about 1.1 mV that the
model does not, which is most of the 1.57 mV there. It comes from the balance trim, whose replica
gates follow `vrep` only slowly after start-up at ss_cold (design notes, Ota offset drifting at
ss_cold). The transistors give 65.6 dB of SFDR at ss_cold against 94.4 dB on the model, and whether
the same drift sets that spur was not checked.

## Use

The sign-off tool `signoff` must be installed (it is not part of this repository), together with
ngspice, xschem, Magic, KLayout and its Python module, Verilator, Icarus Verilog, Yosys, OpenROAD,
OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | netlists and draws the cells, and simulates the whole circuit at tt, printing each held sample against its sampled input |
| `make test` | netlists and draws the cells, builds the sequencer's d_cosim library, builds and lints the model, runs the measurement, layout and logic tests and the project's own rule check, then `signoff run` on `signoff/cmfb.toml`, `signoff/ota.toml` and `signoff/hokamp.toml` |
| `make layout` | runs the Magic scripts into `build/layout` |
| `make pictures` | renders `doc/ota_layout.png` and `doc/cmfb_layout.png` from the drawn cells, and `doc/sequencer_layout.png` from the routed sequencer |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow`, with its violations and slack at the slow and fast corners |
| `make model` | builds the real-number model with its testbenches in Icarus and lints it with Verilator |
| `make crossings` | outside CI, every block's shortest bench at the corner crossings (`doc/crossings.md`) |
| `make seq_bench` | the sequencer's self-checking testbench around the real-number model, in Icarus |
| `make seq_reset` | the sequencer's reset test in Icarus |
| `make mismatch` | outside CI, the untrimmed offset over 30 and the SFDR over 10 fixed-seed mismatch samples at tt, on the schematic |

`bash .ci/run` installs what the tests use and runs `make test`. That run took 29 minutes on 8 cores.

## Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | the failing cases found by reviewing the plan and the landed circuit, and the test of each |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |
| `doc/crossings.md` | the corner crossings run outside CI, with their figures |
| `doc/mismatch.md` | the mismatch runs outside CI: untrimmed offset and SFDR |
| `doc/ota_layout.png`, `doc/cmfb_layout.png` | the drawn cells |
| `doc/sequencer_layout.png` | the routed sequencer |
| `signoff/pending` | every row, part and fault not met or not built yet, with its reason |
