# Design notes

Each entry is a failure met while the circuits and benches were designed, with its cause and the fix.
All runs are schematic simulations at tt unless an entry says otherwise.

## OTA output stage collapsed to the lower rail

Scaling the output legs by widening single-finger devices (M10 at 15 um against the 10 um diode M8)
gave a mirror ratio of 1.25 instead of 1.5, and at larger scale the pull-down won and both outputs fell
to 0.1 V. sg13_lv has a strong narrow-width effect: at L = 0.5 um a 20 um finger carries 5.3 times the
current of a 5 um finger. Every ratioed device is now built from equal fingers (ng) or repeated unit
instances, so ratios are set by counts.

## Booster inversion node 80 mV low

M17 carried 67 uA instead of 40 uA, because the plain 1 um NMOS mirror ran at 0.35 V on its diode and
0.6 V on M17, and drain-induced barrier lowering at that length is large. vrep sat 80 mV under vcmi, so
M15 and M16 ran at twice the M1 current. The bias mirrors are now wide-swing cascoded (MB1c, M17c and
the other cascodes on ncas). vrep now equals vcmi within 1 mV.

## Start-up of the cascoded bias

With every NMOS sink cascoded on ncas, and ncas made from a PMOS current whose own sink was cascoded
too, the all-off state was stable. The sink that feeds the PMOS reference (MB3) is plain, with a 2 um
length to keep its error small, so the bench current starts ncas whatever state the supply leaves.

## Open-loop bench common mode 57 mV high

The ac benches hold the output common mode with a slow bench servo into the CMFB node. Through a
1e12 Ohm resistor, picoampere leakage at that node dropped up to a volt. The servo now feeds the node
through a 1e9 H inductor, which is a short at dc and open at the frequencies measured.

## Trim sweep printed no values

The first ota_cmrr sweep deck destroyed its supply vector with `destroy all` and read the
common-mode gain after a second ac run had replaced the plot, so every code printed empty values and
no trim code was applied. Both values are now kept in string variables. The sweep over all 64 codes
also took 55 s a sample, so the bench now fits the common-mode gain at codes 0, 32 and 63, and then
runs the five codes nearest the estimated null (about 11 s a sample).

## Output common mode 70 mV low

The CMFB reference replica drew 18 uA instead of 10 uA, because the sink that feeds the PMOS
reference (MB3) had a different length from the bench-current diode, and the reverse short-channel
effect moved its threshold. The wrong reference current also lifted vcasn to 0.96 V and pushed the
NMOS output cascode to the edge of triode. MB3 now matches MB1 (4u/1u), RN is 21 kOhm, and the
replica takes 9.6 uA in one MC finger under its own cascode. The output common mode now sits within
10 mV of vocm at tt.

## Slew rate half the requirement

The step bench gave 116 V/us. A dc sweep of the output current against the input difference showed
that both outputs saturated near 80 to 100 uA, because the output cascodes ran out of gate drive
(x10 cannot rise above VDD, x12 cannot fall below ground). Widening the cascodes three times raised
the limit to 150 uA. The output legs were then doubled (finger counts 2, 2, 2, 4, 6 for M12, MC2, M6,
M8, M10) with four-times cascodes, which gives 240 uA. The first-stage load R1/R2 was cut from
22 um to 10 um of rppd to keep the hold-loop margin at 65 degrees, since the doubled output stage
raised the unity-gain frequency to 260 MHz. The step bench now gives 207 and 213 V/us at tt. The slow
corners still miss (142 V/us at ss_hot), which is listed as pending.

## Held error at ss_cold from an unsettled common mode

At ss_cold the first two held samples were 100 mV low, and the later ones were right. The fixed
.ic of 0.41 V on the CMFB node was the tt value, so the common mode started far from its settled
level and the first samples clipped. Every whole-circuit bench now closes a bench switch from the
CMFB node to the CMFB reference for the first 2 ns, so each corner starts at its own settled level.

## Trim range too small for the worst mismatch sample

Sample 14 of the mismatch run needed more than the 63 steps of the trim and stayed at 43 dB with
the code at its end. Its untrimmed CMRR was 23 dB, worse than the 37 dB that the plan expected from
the pair alone. The trim fingers were shortened from 5 um to 2.5 um, which roughly doubles the step,
and the same sample then trims to 67 dB at code 50.

## Operating point failed at ff_cold

The open-loop ac bench and three mismatch samples of the trim search stopped with "timestep too
small" in the operating point. Every ac bench now gives .nodeset values for the bias nodes and the
outputs.
