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
