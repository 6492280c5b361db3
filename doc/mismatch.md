# Mismatch runs

The kit's mismatch models draw each device instance on its own, and `signoff` gives every sample a
fixed seed, so these runs repeat exactly. CI runs the CMRR row over 30 samples at tt. The runs below
are made outside CI by `make mismatch`, on the schematic netlists with estimated wire loads, because
an extracted whole-circuit transient takes about half an hour a sample. Both runs below were made before the trim
switches that pass `vrep` were lengthened to 0.5 um and were not repeated. Those switches are static,
but at ss_cold the shorter ones let the replica gates drift after start-up (design notes, Ota offset
drifting at ss_cold). The drift was measured at ss_cold only, at 0.008 mV/us on the schematic, and
these runs are at tt on the schematic.

## Untrimmed offset

`benches/offset.sp` shorts the inputs at `vocm`, keeps the trim at its nominal code 64, and reads
the held differential output 22 ns after four hold edges. The offset is the mean of the four, and
it is referred to the input one to one, since the flip-around loop has a gain of one.

| Samples | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| 30 | 3.90 mV | 5.10 mV | -9.83 mV | 14.13 mV | 21 (14.13 mV) |

The run was `signoff sim benches/mismatch.toml offset --corner tt --samples 30 --schematic` on
commit 04d8c1b, on 2026-12-25. The trim nulls the common-mode gain and does not set the offset.

## SFDR

The sfdr bench runs with 10 mismatch samples at tt, where a mismatch between the two halves can
bring up even harmonics that the nominal circuit cancels. Every sample keeps the trim at code 64.

| Run | SFDR | HD2 | HD3 |
|---|---|---|---|
| nominal | 90.5 dB | 114.3 dBc | 90.5 dBc |
| worst of 10 samples | 87.7 dB (sample 7) | 94.4 dBc (sample 10) | 87.7 dBc (sample 7) |
| best of 10 samples | 92.2 dB (sample 9) | 112.5 dBc (sample 5) | 92.2 dBc (sample 9) |

HD2 rises by up to 20 dB with mismatch but stays below HD3 in every sample, so the SFDR is still
set by the third harmonic. The run was `signoff sim benches/mismatch.toml sfdr --corner tt --samples
10 --schematic` on commit 931daec, on 2026-12-25.
