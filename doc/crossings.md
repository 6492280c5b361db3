# Corner crossings

CI simulates the four sign-off corners (tt, ss_hot, ss_cold and ff_cold). The supply and
temperature ranges of the specification (1.08 to 1.32 V, -20 to 85 C) also allow the crossings
below, where the process, the supply, the temperature and the passives do not move together. They
are run outside CI with the shortest bench of each block.

| Crossing | MOS | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| `sf_low_cold` | sf | 1.08 V | -20 C | typ |
| `sf_low_hot` | sf | 1.08 V | 85 C | typ |
| `fs_low_cold` | fs | 1.08 V | -20 C | typ |
| `fs_low_hot` | fs | 1.08 V | 85 C | typ |
| `ss_cold_bcs` | ss | 1.08 V | -20 C | bcs |
| `ff_hot_wcs` | ff | 1.32 V | 85 C | wcs |
| `ff_low_hot` | ff | 1.08 V | 85 C | bcs |

The skewed processes take typical passives. The kit sets the passive corners apart from the MOS
corner, and neither sf nor fs has a slow or a fast side for them to follow.

## Benches

| Bench | Blocks judged | Deck |
|---|---|---|
| `ota_ac` | bias, ota, cmfb | `benches/ota_ac.sp` |
| `loop_ac` | hold loop and common-mode loop | `benches/loop_ac.sp` |
| `booster` | ota booster | `benches/booster.sp` |
| `hold` | whole circuit, so also bootstrap, sampler and clkgen | `benches/hold.sp` |
| `bootstrap_block` | bootstrap | `benches/blocks/bootstrap_tb.sp` |
| `latch_block` | latch | `benches/blocks/latch_tb.sp` |

The operating point is found the same way at every corner and crossing. The ac benches start
from one fixed `.nodeset`, and the hold bench ramps its supply from zero in 50 ns and presets the
CMFB node through a bench switch until 60 ns. No value is set for a particular corner. The ota and
the cmfb are simulated extracted, as in the sign-off run, and the other blocks on the schematic.

## Running

`make crossings` netlists the cells and runs `python3 -m measure.crossings`, which:

- writes `build/crossings/crossings.toml`, which includes the sign-off configuration and adds the
  crossings as corners and the two block testbenches as benches;
- copies each block testbench to `build/crossings/decks` without its own `.lib`, `.temp` and
  `.param vdd` lines, so that signoff supplies the models, temperature and supply of each crossing
  (run on their own, the testbenches stay at tt);
- runs every bench at every crossing with `signoff sim`, two at a time, into
  `build/crossings/CROSSING/BENCH`;
- writes every figure that a deck printed to `build/crossings/table.md`, a repeated figure as its
  range, and the rows that signoff found missed.

The target exits non-zero when a run crashes, prints no figure or prints a figure that is not a
number. A row missed at a crossing does not stop it and is listed in the table. `--bench` and
`--corner` narrow a run, and `--collect` rebuilds the table from the runs already in
`build/crossings`.

## Results

The run below is `make crossings` on commit 996a47f (the resized output stage, the seven-bit trim
and the drawn ota and cmfb), from 11:14 to 11:50 UTC on 2026-12-25. The ota and the cmfb were
simulated extracted, with the fingers of the ota joined into the schematic's devices, and the bias,
bootstrap, clkgen, latch and sampler on the schematic with estimated wire loads. The table keeps the
figures that have a row or a design budget, and `build/crossings/table.md` holds all of them. The
run took 37 minutes with two runs at a time, while the sign-off run shared the machine. It was not
repeated after the trim switches that pass `vrep` were lengthened to 0.5 um, and the stress bench
has since been folded into the step deck.

| Bench | Figure | Limit | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot | ss_cold_bcs | ff_hot_wcs | ff_low_hot |
|---|---|---|---|---|---|---|---|---|---|
| `ota_ac` | gain_db | ≥ 45 | 52.32 | 46.9 | 52.59 | 47.36 | 52.06 | 49.25 | 45.95 |
| `ota_ac` | ugf_mhz | ≥ 120 | 237.5 | 179.6 | 230.1 | 175.3 | 198.2 | 227.3 | 184.4 |
| `loop_ac` | pm_deg | ≥ 60 | 63.06 | 69.01 | 63.93 | 69.56 | 68.75 | 63.11 | 70.78 |
| `loop_ac` | cm_pm_deg | ≥ 45 | 90.74 | 91.16 | 91.11 | 91.31 | 91.56 | 91.51 | 91.52 |
| `booster` | inv_gain | -1.1 to -0.9 | -0.97 | -0.9676 | -0.9721 | -0.9701 | -0.9729 | -0.9669 | -0.9662 |
| `booster` | gm_ratio | 0.9 to 1.1 | 1.046 | 1.039 | 1.039 | 1.034 | 1.036 | 1.041 | 1.041 |
| `hold` | held_error_mv | ≤ 8 | 4.815 | 3.169 | 1.575 | 2.848 | 2.469 | 2.608 | 3.736 |
| `bootstrap_block` | ron_max_ohm | | 154.7 | 164.9 | 136.5 | 147.8 | 167.1 | 101.9 | 144.9 |
| `bootstrap_block` | turn_on_ns | | 0.2139 | 0.209 | 0.2132 | 0.2088 | 0.2622 | 0.1278 | 0.172 |
| `bootstrap_block` | turn_off_ns | | 0.2668 | 0.2752 | 0.2291 | 0.2389 | 0.2795 | 0.1799 | 0.2195 |
| `bootstrap_block` | hd3_db | | -127 | -122.6 | -133 | -131.7 | -123.6 | -120.7 | -115.5 |
| `bootstrap_block` | oxide_max_v | | 1.13 | 1.122 | 1.128 | 1.12 | 1.137 | 1.353 | 1.114 |
| `latch_block` | wrong_decisions | | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `latch_block` | late_decisions | | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `latch_block` | decision_ps | | 489.6 | 465.3 | 497.4 | 475.3 | 721.4 | 260.8 | 377.9 |
| `latch_block` | kickback_mv | | 2.92 | 3.13 | 3.454 | 3.591 | 2.582 | 4.646 | 3.827 |

Every row with a limit is met at every crossing, and every run printed its figures. The DC gain at
`ff_low_hot` (45.95 dB) and `sf_low_hot` (46.9 dB) has the least margin, since the low supply and
the heat both shorten the headroom of the output legs. The hold error at `sf_low_cold` (4.8 mV) is
the largest, and the hold-loop margin is least at `sf_low_cold` and `ff_hot_wcs` (63 degrees). The
bootstrap stress bench is not part of the target. It was run once at `ff_hot_wcs` on the schematic,
before the output stage was resized, and read 1.35 V worst drain-source, 1.36 V gate-source and
1.35 V gate-drain.

## Earlier failure

The first run of the target, on the schematic before the supply ramp, found no operating point for
the hold bench at `sf_low_cold` (gmin and source stepping both failed with the timestep too small at
node ibias). Every whole-circuit bench now ramps its supply from zero in 50 ns, which serves every
corner and crossing alike, and the hold bench at `sf_low_cold` is in the table above.

## DC gain on the resized design

After the bias, the output cascodes and R1/R2 were resized (commit 473d6c4), only `ota_ac` was run
at the crossings (`python3 -m measure.crossings --bench ota_ac`, extracted ota, bias on its
schematic). The other benches of the tables above were not rerun on that design. The lowest gain is
46.18 dB at `ff_low_hot`, inside the 45 dB row and short of the 47 dB design target.

| Figure | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot | ss_cold_bcs | ff_hot_wcs | ff_low_hot |
|---|---|---|---|---|---|---|---|
| `gain_db` | 51.5 | 46.26 | 51.86 | 46.9 | 51.06 | 49.36 | 46.18 |
| `ugf_mhz` | 206.3 | 154.8 | 199.1 | 150.3 | 171.1 | 207.2 | 162.7 |
