# Mismatch runs

The kit's mismatch models draw each device instance on its own, and `signoff` gives every sample a
fixed seed, so these runs repeat exactly. CI runs the CMRR row over 30 samples at tt. The runs below
are made outside CI by `make mismatch`, on the schematic netlists with estimated wire loads, because
an extracted whole-circuit transient takes about half an hour a sample.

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

The SFDR part of `make mismatch` (10 samples at tt, on the schematic) has not finished on this
revision, so no figure is recorded here. It stands in `signoff/pending` until it is run.
