# Mismatch runs

The kit's mismatch models draw each device instance on its own, and `signoff` gives every sample a
fixed seed, so these runs repeat exactly. CI runs the CMRR row over 30 samples at tt. The runs below
are made outside CI by `make mismatch`, on the schematic netlists with estimated wire loads, because
an extracted whole-circuit transient takes about half an hour a sample. Both runs below are of
commit 407a694, on 2026-12-26.

## Untrimmed offset

`benches/offset.sp` shorts the inputs at `vocm`, keeps the trim at its nominal code 64, and reads
the held differential output 22 ns after four hold edges. The offset is the mean of the four, and
it is referred to the input one to one, since the flip-around loop has a gain of one.

| Samples | Mean | Sigma | Least | Greatest | Worst sample |
|---|---|---|---|---|---|
| 30 | -0.58 mV | 8.07 mV | -27.23 mV | 10.51 mV | 18 (-27.23 mV) |

Sample 18 stands apart from the rest, whose least is -13.93 mV (sample 8). The sigma is the one that
`signoff sim benches/mismatch.toml offset --corner tt --samples 30 --schematic` prints, and the mean
is taken over the 30 printed offsets. The trim nulls the common-mode gain and does not set the
offset.

## SFDR

The sfdr bench runs with 10 mismatch samples at tt, where a mismatch between the two halves can
bring up even harmonics that the nominal circuit cancels. Every sample keeps the trim at code 64.

| Run | SFDR | HD2 | HD3 |
|---|---|---|---|
| nominal | 91.0 dB | 119.8 dBc | 91.0 dBc |
| worst of 10 samples | 88.5 dB (sample 9) | 95.4 dBc (sample 8) | 88.5 dBc (sample 9) |
| best of 10 samples | 92.9 dB (sample 6) | 119.2 dBc (sample 5) | 92.9 dBc (sample 6) |

HD2 rises by up to 24 dB with mismatch but stays below HD3 in every sample, so the SFDR is still
set by the third harmonic. The run was `signoff sim benches/mismatch.toml sfdr --corner tt --samples
10 --schematic`.
