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
from one fixed `.nodeset` (`benches/bias_seed.spice`, whose nodes below the supply are written as
vdd less their drop), and the hold bench ramps its supply from zero in 50 ns and presets the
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

The run below is `make crossings` on commit 8a8ccb5 (the redrawn ota and cmfb, the cascoded bias
mirrors and the output-leg replica, R1/R2 at 5 um and M11c/M12c at 0.4 um, and the operating points
seeded on every bias node), from 03:13 to 03:26 UTC on 2026-12-26 by the time stamps that the target
wrote, with two runs at a time. The ota and the cmfb were simulated extracted, every finger of the
matched devices an instance of its own, and the bias, bootstrap, clkgen, latch and sampler on the
schematic with estimated wire loads. The table keeps the figures that have a row or a design budget,
and `build/crossings/table.md` holds all of them.

| Bench | Figure | Limit | sf_low_cold | sf_low_hot | fs_low_cold | fs_low_hot | ss_cold_bcs | ff_hot_wcs | ff_low_hot |
|---|---|---|---|---|---|---|---|---|---|
| `ota_ac` | gain_db | ≥ 45 | 51.5 | 46.26 | 51.86 | 46.9 | 51.24 | 49.36 | 46.18 |
| `ota_ac` | ugf_mhz | ≥ 120 | 206.3 | 154.8 | 199.1 | 150.3 | 171.1 | 207.1 | 162.7 |
| `loop_ac` | pm_deg | ≥ 60 | 65.86 | 71.29 | 66.68 | 71.85 | 71 | 64.66 | 72.33 |
| `loop_ac` | cm_pm_deg | ≥ 45 | 92.48 | 93.01 | 92.65 | 93.01 | 92.41 | 93.03 | 92.86 |
| `booster` | inv_gain | -1.1 to -0.9 | -0.9701 | -0.9677 | -0.9721 | -0.9702 | -0.9729 | -0.9671 | -0.9662 |
| `booster` | gm_ratio | 0.9 to 1.1 | 1.046 | 1.039 | 1.039 | 1.033 | 1.036 | 1.04 | 1.041 |
| `hold` | held_error_mv | ≤ 8 | 1.927 | 3.244 | 1.806 | 3.007 | 2.137 | 2.173 | 3.434 |
| `hold` | cm_error_mv | ±20 | 2.964 | 2.654 | 2.622 | 2.577 | 0.6241 | 5.801 | 5.362 |
| `bootstrap_block` | ron_max_ohm | | 154.7 | 164.9 | 136.5 | 147.8 | 167.1 | 101.9 | 144.9 |
| `bootstrap_block` | turn_on_ns | | 0.2139 | 0.209 | 0.2132 | 0.2088 | 0.2622 | 0.1278 | 0.172 |
| `bootstrap_block` | turn_off_ns | | 0.2668 | 0.2752 | 0.2291 | 0.2389 | 0.2795 | 0.1799 | 0.2195 |
| `bootstrap_block` | hd3_db | | -127 | -122.6 | -133 | -131.7 | -123.6 | -120.7 | -115.5 |
| `bootstrap_block` | oxide_max_v | | 1.13 | 1.122 | 1.128 | 1.12 | 1.137 | 1.353 | 1.114 |
| `latch_block` | wrong_decisions | | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `latch_block` | late_decisions | | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `latch_block` | decision_ps | | 489.6 | 465.3 | 497.4 | 475.3 | 721.4 | 260.8 | 377.9 |
| `latch_block` | kickback_mv | | 2.92 | 3.13 | 3.454 | 3.591 | 2.582 | 4.646 | 3.827 |

Every row with a limit is met at every crossing, and every run printed its figures. The hold-loop
margin has its 63 degree design target met everywhere (least 64.66 degrees at `ff_hot_wcs`).

The DC gain misses its 47 dB design target at three crossings: 46.18 dB at `ff_low_hot`, 46.26 dB
at `sf_low_hot` and 46.9 dB at `fs_low_hot`, all at 1.08 V and 85 C, where the output legs have
the least headroom (the same cause as the unmet `leg_margin` row at ss_hot). Three resizings were
tried, each on the extracted ota with `ota_ac` at the crossing and `loop_ac` at ff_cold: R1/R2 at
7 um gave 47.8 dB and 56.1 degrees at ff_cold, 0.3 um PMOS cascodes 47.6 dB and 1.5 degrees less,
and R1/R2 at 5.6 um 46.95 dB with 60.9 degrees at ff_cold against 64.2 (design notes, "DC gain at
the hot, low-supply crossings"). Each trades the 63 degree target for the 47 dB one, so the design
keeps the margin and the gain target stays missed, inside the 45 dB row.

Since that run the joined ota writes identical matched fingers on one line (commit 2d3d78c), which
changes no figure of `ota_ac` or `loop_ac` at ss_cold in the printed digits (design notes, "Matched
fingers on one line at a corner"). The crossings were not rerun on it.

## Earlier failure

The first run of the target, on the schematic before the supply ramp, found no operating point for
the hold bench at `sf_low_cold` (gmin and source stepping both failed with the timestep too small at
node ibias). Every whole-circuit bench now ramps its supply from zero in 50 ns, which serves every
corner and crossing alike, and the hold bench at `sf_low_cold` is in the table above.
