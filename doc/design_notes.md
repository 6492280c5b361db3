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
raised the unity-gain frequency to 260 MHz. The slow corner ss_hot still missed, which the entry
on the slew rate at ss_hot below takes up.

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

## Bootstrap switch: oxide stress at the phase edges

The first bootstrap drew the gate charge from the boost capacitor while its bottom plate floated,
so the bottom plate fell to -0.31 V and M7 saw 1.5 V. The gate is now precharged from vdd through
the cascode M8 (by M11), and a 0.2u device (M10) lifts the bottom plate from a at the ph edge. A 1u
M10 lifted the plate before the gate had charged and put 1.45 V on M4, so it stays at 0.2u. With the
precharge device fed straight to the gate, it saw 1.9 V when ph fell with the gate still boosted, so
it sits on the stack node below M8. At ss_cold M5's gate lagged the bottom plate at high input, and
M12 now ties it to the bottom plate once the gate is boosted. The block bench still shows 31 to 55 mV
above VDD for a moment at the phase edges.

## Clock complements lagging their phases

With buf_2 complements, p1b and p2b lagged the loaded phase drivers by 40 to 50 ps, which raised the
bootstrap overshoot. The drivers are inv_8 and buf_8 on p1 and inv_4 and buf_8 on p2, which keeps
the skew at 17 ps or less at tt.

## Latch: threshold kickback and hysteresis

The input pair kicked thp down by up to 165 mV through its 1 kOhm source, which gave more than 20 mV
of offset at the 0.36 V threshold. A 1 pF cap_cmim on each threshold input matches the 1 pF hold
load on the other pair, so the two kicks cancel and the trip point is within 1 mV. NAND gates wired
straight to the StrongARM outputs loaded them by the state that they held, and the decision followed
the previous state for inputs within 8 mV. Two equal inv_1 buffers now feed a NOR SR latch. At
ss_cold the regeneration took 950 ps, and lengthening the cross-coupled NMOS to 0.2u (lower VT
through the reverse short-channel effect) with a wider input pair brought it to 715 ps.

## Latch: mismatch offset and common-mode sensitivity

At the 0.36 to 0.44 V thresholds the low-side input devices are below threshold, so each side rests
on one device and a threshold shift moves the trip point by about 1.9 times its size. A block-level
mismatch run of 60 samples at tt gave a sigma of about 10 mV, and a 10 mV difference between the
held-output and threshold common modes moves the trip point by about 19 mV. Larger input devices
cut the offset but raised the kickback to 10 to 19 mV and gave wrong decisions at ss_cold, so the
sizing stays. The test mode, which is not built yet, must set its thresholds about the held
output's common mode.

## Slew reading moved with an unsettled common mode

With four warm-up periods, the step bench read 184 V/us at tt when the CMFB node started at the
CMFB reference and 203 V/us when it started at a fixed 0.41 V. The common mode had not settled by the
first stretched hold, and the output cascodes' headroom, so the slew current, follows it. The step
and hold benches now run sixteen ordinary periods first, and the sfdr bench sixteen warm-up periods.
Both starting points then give 222 V/us at tt.

## Slew rate at ss_hot

With the common mode settled, the slew rate at ss_hot was 175.7 V/us against 200 V/us, while tt gave
222 V/us. At 85 C and 1.08 V the swing of A and B, which is R1 times the imbalance current, no longer
drives M6 and M12 hard enough, and the output legs pass only about 175 uA. Scaling the output legs
by 1.5 (finger counts 3, 3, 3, 6, 9 with 12- and 18-finger cascodes) with R1 at 8 um of rppd cut the
hold-loop margin to 55 degrees at ss_cold, so R1 went down to 6 um (about 1.6 kOhm). That gives
201.5 V/us at ss_hot and keeps the margin at 64 degrees at ss_cold, at the cost of 3.7 dB of gain
(48.0 dB at ss_hot) and 0.13 mW. SFDR at ss_hot falls to 60.4 dB, so both rows now pass with little
margin.

## Phase margin read at the wrong crossing

The loop_ac bench reported 269.6 degrees at ss_hot. The hold loop is shunted at low frequencies by
R3 and R4 across the top plates, so its gain rises through 0 dB near a few kHz before it falls
through 0 dB at the crossover. The measurement took the first crossing. It now takes the last one,
and ss_hot reads 71 degrees.

## CMFB sense capacitors loaded unequally by their wiring

The first cmfb layout ran every port track to the left edge, so the vcmc track ran beside outp for
its whole length. The extraction gave 5.3 fF from outn to vcmc and 1.1 fF from outp, an imbalance of
about 3% of the 150 fF sense capacitors, which turns part of the differential output into a
common-mode error. The two sides now share their tracks left and right of the centre line, outn
leaves on the right edge, and vcmc leaves on metal4 between the sense capacitors. Both outputs now
see 2.16 fF to vcmc.

## CMFB bench error at ss_hot from a differential output in sample

The cmfb_cm bench first held its outputs 0.4 V apart in both phases and gave a settled common-mode
error of 14.6 mV at ss_hot. With outp near 0.74 V at 1.08 V the sample switch MS5 has 0.34 V of gate
drive and does not settle. The circuit shorts its outputs in sample, so the bench amplifier now
applies the differential only in hold. The error is 4.2, 2.8 and 7.3 mV at tt, ss_hot and ff_cold
on the extracted cmfb (signoff run of signoff/cmfb.toml).

## Magic device generator errors on short and narrow gates

On the 0.13 um switches the generator's gate contact sits 0.12 um from the drain and source metal,
and on the 0.16 um trim fingers its metal1 is below the minimum area and its gate strap runs past
the contacts. Short single gates now get a poly extension to a contact of their own, trim fingers
take a 40% poly contact and a strap drawn below the gates, and every contact of a device 0.6 um or
narrower gets a metal1 pad. Magic's DRC and the kit deck are both clean on the ota.

## Resistors missing from the ota extraction

The first LVS of the ota found no rppd at all. Magic writes its GDS without EXTBlock (111/0), and a
poly resistor without it is read back as plain poly. layout/extblock.py adds EXTBlock over the pSD of
every rppd after Magic writes the GDS, with gaps under the 0.31 um EXTBlock space filled, so the
R3/R4 array carries one block.

## Wire load on A and B

The first extracted ota had 81 and 85 fF of wiring on a and b, against the 12 fF estimate that the
schematic carried. The trim drains need about 180 um of strap a side and the 5 um input units carry
long contact strips, both over the well. Moving the mirror inputs to the centre of the output rows,
putting the small trim bits on the contact grid of the row above (one drain track per pair of trim
rows) and leaving the drain and source strips on metal1 with a single via cut it to 65 and 67 fF,
with 20 to 21 fF on the outputs. With the extracted ota and cmfb the step bench gives 248 V/us at tt
and 195.7 V/us at ss_hot (signoff sim of the step bench, bias and the other blocks on the
schematic), so the slew rows at ss_hot now fail by about 2% and the output stage must take the
extracted loads.

## Hold-loop margin at ss_cold with the wider output legs

With the wider output legs and 20-finger sinks drawn, the extracted ota carried 86 and 90 fF on a
and b and 59 fF on each output, and the hold-loop phase margin at ss_cold fell to 59.8 degrees
against 65.6 on the schematic (signoff sim of loop_ac, bias and the other blocks on the schematic).
The a and b tracks ran side by side for 60 um under the sink row and coupled by 10.9 fF. An empty
track now separates them there, and vcmc runs between them in the output-gate channel, which halves
the coupling to 5.5 fF. The margin is then 60.3 degrees at ss_cold, 61.9 at ff_cold, 64.0 at tt and
66.4 at ss_hot, so ss_cold passes by 0.3 degrees.

## Output-leg wells far from their ties

The 48-finger PMOS cascodes have no source on vdd, so the well tie, which spanned only the devices
tied to it, ended 20 um short of their far fingers and the kit deck reported LU.a. Every row's tie
now runs its whole length.

## Trim step too coarse for the stretch CMRR

The six-bit trim left the worst of the 30 mismatch samples at 54.0 dB (sample 6, `signoff sim
signoff/hokamp.toml ota_cmrr --corner tt --samples 30`, schematic). Its sweep showed that the
search was not at fault: the common-mode gain stepped from +0.90 at code 31 to -0.71 at code 32
against a differential gain of 355, so a step of 0.38% of gm15 and its half step of 0.19% set
54 dB. A seventh bit below the others, one 0.16u/5u finger on each side, halves the step and keeps
the range. The same run then gives 60.5 dB worst of 30 (trim codes 38 to 88 of 128), and the
untrimmed samples run from 26.1 to 59.4 dB at the new nominal code 64.

## Bootstrap cascode over its drain-source rating at turn-off

The stress bench (schematic, step sequence) read 1.80 V drain-source on the cascode M8 of S2 at
ff_cold and 1.55 V on S1, against the 1.5 V maximum in the sg13_lv model header, and 1.68 V at tt
and 1.52 V at ss_hot. M9 pulled the stack node to ground within about 50 ps of the phb edge, while
the gate stayed boosted: M5 still tied it to the boost cap, and M2 held the bottom plate at the input
until the gate had fallen. M9 now discharges the stack node into the bottom plate instead of ground,
and M3 is 2u to sink that charge against M2. The stack node can no longer fall below the plate, so
M8 sees at most the cap voltage, and the gate comes down with the plate before it reaches ground.
The worst drain-source voltage is now 1.36 V at ff_cold and 1.27 V at tt. A 4u M3 turned off faster
but drove the gate 1.42 V above the falling plate, and a narrow M9 to ground with a wide M8 still
left 1.46 V. In the first 420 ns of the step sequence, turn-off (gate within 0.2 V of the input)
takes up to 190 ps at ff_cold and 370 ps at ss_cold, against 60 and 130 ps before, which is inside
the non-overlap gap of 0.43 and 0.93 ns. M3 and M9 still see 1.37 V gate-source at ff_cold, where
p1b and p2b kick 50 mV above the supply as p1 and p2 start to rise.

## Whole-circuit operating point at sf_low_cold

The hold bench found no operating point at the sf, 1.08 V, -20 C crossing. Gmin and source
stepping both failed with the timestep too small at node ibias, so the run printed no figure. The
previous bootstrap netlist fails in the same way. A copy of the deck whose supply ramps from 0 to
VDD in the first 50 ns starts from zero supply, where the operating point is trivial, and held
every sample within 3.85 mV. Every whole-circuit bench but the start-up bench now ramps its supply
in 50 ns and keeps the CMFB preset closed until 60 ns. The hold bench then reads 4.69 mV at this
crossing and 1.99 mV at tt (`python3 -m measure.crossings --bench hold --corner sf_low_cold` and
`signoff sim signoff/hokamp.toml hold --corner tt`, schematic, before the output stage was resized).

## Output legs clipping at the swing peaks

At ss_hot the landed output stage limited the SFDR to 60.4 dB (sfdr bench, schematic), with HD3 as
the largest spur. An operating point at ±0.2 V per side put M10c 112 mV and M11c 58 mV into triode
and left M11 17 mV clear. At 85 C and 1.08 V each leg has 0.34 V at the peaks, while the PSP
saturation voltage of the old fingers at their density was 0.19 to 0.22 V, so the two stacked
devices could not both stay saturated. The legs now run at about 40 % of the old current per finger:
M3/M4 have 20 fingers, M5/M6 and M11/M12 six 2u/0.3u fingers, the PMOS mirror twelve and eighteen
2u/0.13u fingers, and the cascodes 36 (NMOS, 2u/0.3u) and 48 (PMOS, 2u/0.2u) fingers. The cascode
gates are set from the swing peaks rather than from the common mode (RP 24 um, RN 22 um of rppd),
which raises vcasp by 190 mV and lowers vcasn by 120 mV at ss_hot. At the ss_hot peaks M10 and M10c
are now 35 and 15 mV clear of triode, M12 is 43 mV clear and M12c sits 17 mV into triode, which
keeps slew margin (see the slew entry below). The sfdr bench gives 81.8 dB at ss_hot and 91.2 to
93.6 dB at the other corners (schematic).

The legs were sized from an open-loop dc sweep of the amplifier with the output difference forced by
a bench servo and the HD3 of the input error taken at 0.8 Vppd with the loop's feedback factor. It
agrees with the sfdr bench within 1.5 dB at ss_hot and reads 2 to 4 dB optimistic at the other
corners, but only when the bench sets vcmc as the switched-capacitor CMFB does (vcmc minus vcmref
equal to the output common-mode error). A high-gain common-mode servo hides the common-mode error of
the next entry.

## Output common mode 50 mV low after the CMFB share was doubled

With MC1/MC2 doubled together with the legs, each finger carried about half the current of the
vcmref replica (MN6, one finger), so the CMFB settled vcmc about 60 mV under vcmref and the output
common mode at 0.49 V in hold at ss_hot. The lower swing peak then fell on the NMOS legs, and the
common-mode step on the top plates at each hold edge, which the booster follows through R3/R4 with a
time constant of about 40 ns, left a slow tail in the differential output. The step bench read 0.089
% of settling error at ss_hot (schematic). MC1/MC2 stay at three 2u/0.5u fingers, so each carries
about the replica current, and the common mode sits at 0.527 V at ss_hot (sfdr bench).

## Hold-loop margin lost with wider 0.5 um legs

Doubling the 0.5 um NMOS legs doubled the gate capacitance on A and B. The loop_ac bench at ss_cold
gave 52 degrees with R1 at 6 um and 58 degrees at 5 um, and R1 at 4 um restored 65 degrees but left
46.6 dB of gain at ss_hot. With L = 0.3 um for M3 to M6 and M11/M12 the gate capacitance on A falls
by about 40 %, and with L = 0.13 um for M7 to M10 the mirror pole moves up. The output legs also run
at less current (M3 at 20 fingers), which lowers the crossover and raises the output resistance, so
R1 stays at 6 um. MC1/MC2 keep 0.5 um to match the vcmref replica. The margin is now 64.6 degrees at
ss_cold and 65.8 to 69.8 degrees at the other corners (loop_ac, schematic).

## Slew rate without room for wiring

The landed stage gave 201.5 V/us at ss_hot, so 20 fF of wiring on A, B or the outputs took it under
200 V/us. At the steepest point of the step M9 and M12 were 90 to 110 mV into triode while their
cascodes had 140 to 170 mV to spare, because a fixed cascode gate lets the drain of the lower device
follow the cascode's gate-source voltage at the slew current. Wider legs at 0.5 um gave only 215 to
221 V/us, since the gate drive on A then ran short as well. The 0.3 um NMOS fingers and the 0.13 um
PMOS mirror carry more current at the same gate drive and drain voltage, the low-density cascodes
add little gate-source voltage at the slew current, and R1 at 6 um keeps the gate drive. vcasn sits
about 40 mV above the value that would balance the NMOS stack at the lower peak, because each 10 mV
of it is worth about 2.7 V/us at ss_hot. The step bench gives 250.2 V/us (falling) at ss_hot and 301
to 367 V/us at the other corners (schematic). With 20 fF more on A and on B it gives 246.7 V/us at
ss_hot.

## Booster sink at the edge of triode

M17 sat at the drain voltage that ncas leaves under M17c, 177 mV at ss_hot against a saturation
voltage of 186 mV (9 mV into triode), and 17 mV clear at ff_cold. MN7 is now 1u/2u, which raises
ncas by 60 to 90 mV, so M17 is 73, 57, 78 and 82 mV clear of triode at ss_hot, ss_cold, tt and
ff_cold (operating point, schematic) and still carries 40.2 uA at ss_hot. The same shift moves every
mirror that ncas cascodes, so M17 still copies MB2. MB1c, whose drain is the reference diode node,
runs 55 mV into triode at ss_hot, so nb1 sits 11 mV under n17. The booster figures do not move
(inv_gain -0.971 and gm_ratio 1.032 at ss_hot, booster bench, schematic).

## Step error at ss_cold from the mirror's drain-induced barrier lowering

With the 0.13 um PMOS mirror, M10 runs at a much lower drain voltage than its diode M8, and the
barrier lowering at that length lowers its share of the mirror current. The CMFB share MC1/MC2 is
the small difference between the M10 and M12 currents, so the output common mode falls to 0.49 V at
ss_cold (sfdr bench, cm_start) and the booster tail of the previous common-mode entry returns. The
step bench gives 0.076 % at ss_cold (schematic), inside the 0.1 % limit, while the other corners
stay at 0.007 to 0.016 %. A 0.2 um or 0.15 um mirror, a 19- or 20-finger M9/M10 and a 5-finger
M11/M12 each brought the common mode closer to vocm but cost the slew rate at ss_hot or the margin
at ss_cold (table below, step and loop_ac benches, schematic).

| Change | Common mode at ss_cold | Step error at ss_cold | Slew at ss_hot | Margin at ss_cold |
|---|---|---|---|---|
| as built | 488 mV | 0.076 % | 250.2 V/us | 64.6 deg |
| M7 to M10 at 0.2 um | 532 mV | 0.021 % | 229.7 V/us | 59.8 deg |
| M7 to M10 at 0.15 um | 511 mV | 0.059 % | 241.5 V/us | 62.7 deg |
| M9/M10 at 20 fingers | 508 mV | 0.065 % | 239.8 V/us | 63.2 deg |
| M11/M12 at 5 fingers, M9/M10 at 19 | 520 mV | 0.048 % | 212.1 V/us | 65.8 deg |

The common-mode column comes from the dc sweep of the first entry. A fix that keeps the 0.13 um
mirror is a common-mode reference that tracks the mirror, which lies in the CMFB and bias blocks.

## Whole-circuit benches three times slower on the extracted ota

Magic writes each finger of a MOS as a device of its own, so the extracted ota held 518 MOS devices
against 110 in the schematic, and the PSP model is evaluated once per device. The sfdr bench at
ss_hot did not finish in 30 minutes. `layout/fingers.py` now joins the fingers of each schematic
device into one device with the summed width and junctions, and the whole-circuit benches simulate
that netlist (the `extracted` key of the ota cell), which the sign-off still holds to the schematic
and to Magic's capacitance. Repeated unit instances, such as the matched array, stay apart, so each
keeps its own mismatch draw. The hold bench at tt (`signoff sim signoff/hokamp.toml hold --corner
tt`) took 3 min 29 s of CPU on the joined netlist and 7 min 15 s on Magic's own, and the held error
was 2.025 mV against 2.033 mV. The schematic had taken about 1 min 40 s, and the capacitors and the
66 resistor segments of R3 and R4 account for the rest.

## Start-up bench: operating point of the settled run at ss_cold

With the extracted ota, the settled run of the start-up bench, which held its supply at VDD from
t = 0, found no operating point at ss_cold ("timestep too small"), and at the other corners it
converged only through ngspice's transient fallback (`signoff run signoff/hokamp.toml`, commit
996a47f). The settled run now ramps its supply from zero in 50 ns and presets the CMFB node until
60 ns, like the other whole-circuit benches, and the start-up run reads the supply from the last
point of the settled run instead of its first.

## Power read as zero after the supply ramp

Once the whole-circuit benches ramped their supply from zero, the sfdr bench multiplied the supply
current by the supply voltage at t = 0, and printed 0 mW at every corner (`signoff sim
signoff/hokamp.toml sfdr`, commit 1e3cc91), which the power row took as met. The bench now takes
the supply at the last point of the record.

## Test-mode library written as .so

The first build of the sequencer's d_cosim library left a file named `.so` in `build/cosim`.
ngspice's vlnggen script names the library after the first source whose name ends in `.v`, and the
sequencer and its wrapper are SystemVerilog files. The Makefile now renames the library to
`build/cosim/sequencer.so`, and fails when vlnggen leaves none.

## Test-mode thresholds under the held common mode

The first testmode deck centred the thresholds on the output common mode averaged over each whole
hold. At the four readings the centre sat 3.9 to 4.9 mV under the output common mode at tt and 6.3
to 7.7 mV under it at ss_cold (testmode bench, ota and cmfb extracted), which moves the latch trip
point by up to 15 mV. In each hold the common mode starts 15 to 20 mV under its held level and
settles only 15 to 20 ns into the hold, and an average over whole periods would have sat 11 mV (tt)
and 14 mV (ss_cold) under the held level (computed from the outputs of the same runs). The centre
now tracks the common mode from 20 ns into each hold until 0.2 ns before the falling edge and keeps
it for the rest of the period. The thresholds' common mode is then 0.13 to 0.32 mV under the
outputs' at tt and 0.42 to 0.75 mV under it at ss_cold, where the output common mode still rises by
0.3 to 0.8 mV a period after the sixteen warm-up periods.

## Static transfer of the ota on the wrong branch

The first dc sweep of the open-loop fixture for the model's third-order term returned -0.439 V of
output at -0.44 V of drive and +0.269 V at -0.42 V (tt, extracted ota). In a dc analysis the only
path to the servo node is the 1e12 Ohm servo resistor, where a current inside ngspice's 1 pA
tolerance stands for a volt, so the servo did not hold the output difference and the sweep left the
first point for another solution. The model's ota deck sets the servo resistor to 1 Ohm after its ac
runs, and the slew deck does the same before its transients, so the servo follows at dc and stays
frozen over a transient.

## Model held level high by the charge that R3/R4 drain

With finite gain, the third-order term and the offset only, the model held 0.816 mV above the
transistors at the 825 ns hold and 0.777 mV below them at the 1170 ns hold (tt, `benches/step.sp` on
the extracted ota). While the loop settles, the top plates carry about BETA times the difference of
input and output, up to 0.3 V for a few nanoseconds, and R3/R4 drain that charge into the sense node
with Cs·R3 of about 490 ns. The model now takes its level for the input less BETA/(Cs·R3) times the
integral of that difference, with Cs·R3 from the hold loop at 10 kHz, and agrees within 0.27 mV at
tt. Cs·R3 is read from the top-plate ratio jωCs·R3/(1 + jω(Cs + Cp)·R3), which also gives BETA, so
both come from one ac point.

## Ota offset drifting at ss_cold

At ss_cold the transistors' held samples of the step deck carry a differential offset that grows from
about 0.1 mV in magnitude at 325 ns to 1.2 mV at 775 ns, and the shorted outputs during sampling read up to 1.05 mV
(model bench, extracted ota). The open-loop fixture gives 42 uV of input offset at the same corner,
whether its common-mode servo has a gain of 20 or of 1 as the switched-capacitor CMFB has, and at most
84 uV for input common modes from -100 to 40 mV. A copy of the step deck that saved the trim
gates showed that the replica gates of the M16 side, which code 64 ties to `vrep`, lag `vrep` by up to
250 mV while `vrep` falls from 1 V to 0.54 V after the supply ramp: g16_0 is still at 0.644 V against
0.561 V at 895 ns. Their NMOS switches (0.3u/0.13u) pass `vrep` with their gates at 1.08 V, which
leaves them barely on at ss_cold, so the replicas on that side stay partly off and unbalance the
pair. The model has no term for it, so it agreed within 1.57 mV at ss_cold against 0.27 to 0.28 mV
at the other corners. The same drift set the SFDR of the extracted circuit at ss_cold: the 128 held
values of the sfdr bench ramp by -0.089 mV/us under the sine (0.008 mV/us on the schematic), and
the spectrum showed bins 1 to 6 at -65.6 to -69.9 dB, with HD2 at -79.7 and HD3 at -86.4 dBc.

At 0.56 V of source and 1.08 V of gate, ss_cold, the 0.3u/0.13u switch passes 2.5 MOhm and a
0.3u/0.5u one 76 kOhm, because the reverse short-channel effect lowers the threshold of the longer
gate (a dc run of the two devices). The switches that pass `vrep` (MS15n, MS16n) are now 0.3u/0.5u,
and the layout script draws such narrow single gates out to a contact of their own, since the
generator's contact broke M1.b beside them. With the change the model agrees within 0.27 mV at
ss_cold and the step error there falls from 0.082% to 0.055% (model and step benches, extracted ota,
`signoff sim` at ss_cold). On the schematic the sfdr bench at ss_cold went from 86.8 to 90.8 dB.

## CI time over 30 minutes, and KLU on the transients only

With the model, the test mode and the second circuit fault in, `bash .ci/run` took 39 min on 8
cores (commit 3784a91): 28 min of spec, in which each sfdr run took 18 min, and 10 min of faults,
of which the S1e fault's four model runs took most. The bootstrap stress, which had its own run of
the step sequence, was first folded into the step deck, and the start-up record was cut from 7 us to
5.5 us, still past the 5 us limit. ngspice's KLU solver then ran the hold deck in 87 s against 158 s
with Sparse 1.3, with every held sample the same to six digits (tt, ota extracted). With KLU set
for every bench, though, `loop_ac` read 46.2 degrees of phase margin and 3.5 dB of loop gain at
1 kHz against 65.7 degrees and 0.35 dB, and `ota_ac` 50.05 dB against 50.55 dB, so KLU is set by
`.options klu` in `benches/whole_circuit.spice`, which only transient decks include (hold, step,
sfdr, startup, testmode and the offset deck of `make mismatch`), and nowhere else. The
ac decks, `.noise` and the model's parameter decks keep Sparse 1.3.

## Noise bench integrated through the R3/R4 corner

The first `noise` deck integrated the differential output noise of the ota in hold from 1 kHz and
read 4865 uV at tt. Its spectrum fell from 12 uV/rtHz at 8 kHz to 25 nV/rtHz at 5.6 MHz: below
about 300 kHz, R3 plus R4 (1 MOhm) short the top plates against Cs, so the static run opens the loop
and shows open-loop noise, which a 25 ns hold after each reset never sees. The deck now integrates
from 1 MHz, where the density has flattened, and reads 349 uV at tt; the datasheet says that flicker
noise below 1 MHz is left out. An explicit `op` ahead of `.noise` also made the noise analysis fail
to converge, so the deck runs `.noise` first and the `op` for kT/C after it.

## Joined fingers lost their gate fringe capacitance

The kit's sg13_lv card divides the gate fringe capacitance by the finger count (cfrw = 2e-16/ng),
so the joined netlist, which wrote every device as one instance with ng equal to its finger count,
carried 52.9 fF of fringe where Magic's one-finger devices carry 227.6 fF. The loss fell on a and b
(16.5 fF each), outp and outn (23.4 fF), x11 and x12 (16.7 fF) and vcasn (56 fF), and the joined
netlist read 62.07 degrees of hold-loop phase margin at ss_cold where Magic's own netlist read 60.27.

`layout/fingers.py` now writes each unmatched device as one instance of one finger's width with
ng = 1 and m equal to the finger count. The card passes m to the PSP model as its multiplier, and
a dc and ac run of one 2u/0.3u finger with m = 20 gave exactly 20 times the drain current and gate
capacitance of one finger (104.9 fF against 89.8 fF for the same device written with ng = 20).
Where as, ad, ps and pd are given, the card passes them on without any correction for ng, and m
multiplies them, so the joined device carries Magic's total divided by the finger count. The kit
draws sigma(VT) and sigma(µ) over m·w·l but sigma(W) and sigma(L) once per instance, so the fingers
and units of the matched devices (M1, M2, M3, M4, M13 to M16 and the trim replicas MT15 and MT16,
listed in the Makefile) stay instances of their own. The joined netlist holds 268 MOS instances
against Magic's 518.

Both netlists were simulated with `signoff sim` from one build of commit 28fda1b (the layout as in
commit b612502), Magic's through a copy of `signoff/hokamp.toml` outside the project whose `extracted`
key names `build/extracted/ota.spice`. CPU time is user time from `/usr/bin/time`.

| Bench, corner | Figure | Joined | Magic's own | CPU, joined | CPU, Magic's own |
|---|---|---|---|---|---|
| `loop_ac`, ss_cold | phase margin | 60.274 deg | 60.274 deg | 11.6 s | 14.4 s |
| `loop_ac`, ss_cold | crossover | 159.46 MHz | 159.46 MHz | | |
| `step`, ss_hot | rising slew | 241.46 V/us | 241.46 V/us | 174 s | 296 s |
| `step`, ss_hot | falling slew | 240.34 V/us | 240.34 V/us | | |
| `step`, ss_hot | settling error at 20 ns | 0.046388 % | 0.046388 % | | |

The two netlists agree to every printed digit. On the joined netlist the phase margin of the hold
loop is now 64.03 degrees at tt, 66.43 at ss_hot, 60.27 at ss_cold and 61.93 at ff_cold (`loop_ac`,
ota and cmfb extracted), against 65.66, 67.97, 62.07 and 63.63 on the old joined netlist. The row
(at least 60 degrees) is still met at every corner, but with 0.27 degrees to spare at ss_cold.

## Ota redrawn for symmetry

The layout review of the ota found the input pair and the first-stage outputs loaded unequally by
the wiring, the array's devices with equal centroids but unequal spreads, M13 and M14 each in one
row, R1/R2 and R3/R4 interleaved without common centroids, metal4 links over the array and one
0.3 um strap with single vias for the supply. `layout/ota.tcl` now draws every differential net as
the mirror image of its partner.

- The array's first row is `C A B D B D C A B D C A C A B D` (A to D are M1, M2, M15 and M16), whose
  right half is the left half mirrored with M1 and M2, M15 and M16 exchanged. The second row is the
  first reversed, and its units face the other way so that no drain of one row climbs past a drain
  of the other. Every device has its centroid at the centre of the array in both directions and a
  mean x² of 75.1 um² (formerly 99.9, 78.6, 64.5 and 57.4 um²). M13 and M14 each have one unit at an
  end of each row, crosswise.
- Each input lies next to its row in one gate channel and two tracks out in the other, in the order
  `inp vrep inn` seen from the first row and `inn vrep inp` from the second, with s and a tie strip
  beyond. The two inputs meet the resistors at opposite ends of one shared track.
- R3 and R4 are 32 segments each in ABBA and BAAB groups, with R3 running left to right and R4 right
  to left, so each chain node faces its partner across the centre. Their tracks lie between two tie
  strips above the row as below it.
- M3/M4 are in ABBA groups on the left and BAAB on the right, with transistor dummies at both ends of
  each side. R1 and R2 are two 0.5 um units each in parallel, placed R1 R2 R2 R1 between resistor
  dummies. Below the trim, a and b each take the upper track on their own side and the lower one on
  the other, and change over at the centre of the sinks and output-gate channels, a on metal4 and
  b on metal5 above it.
- Every metal4 link that used to cross the array (the trim gates, a, b, vrep and the inputs) runs in
  lanes beside it, each net mirrored about the centre and vrep and s on both sides. Well-tie links
  run on both sides of each input lane between the two gate channels. No metal4 lies over any gate of the
  array (formerly 3.0 um² over M1 and 4.4 um² over M2).
- The supplies come down 2.4 um metal4 straps, with five cuts in each of via1, via2 and via3 at each
  of the six substrate and eight well tie strips.

The pair check (`make pairs`, `measure/pairs.py`) on the extracted ota of commit c0d0e1c finds all
74 comparisons equal, against 7 unequal on the layout of commit b612502.

| Pair | Before | After | Unit |
|---|---|---|---|
| inp / inn | 30.62 / 33.76 | 32.61 / 32.48 | fF |
| inp / inn to vrep | 0.84 / 6.65 | 10.02 / 10.03 | fF |
| inp to inn | 13.66 | 0.74 | fF |
| a / b | 82.97 / 89.71 | 88.31 / 87.90 | fF |
| a / b to vrep | 5.43 / 4.81 | 5.82 / 5.82 | fF |
| x11 / x12 | 28.97 / 29.22 | 29.07 / 29.07 | fF |
| worst R3/R4 chain node | 0.33 apart | 0.19 apart | fF |

Each input now carries 10 fF to vrep on each side instead of 0.8 and 6.7 fF, and its coupling to the
other input fell from 13.7 to 0.7 fF, which lowers the differential load on the summing nodes. The
cell grew from 16125 to 16932 um². `signoff run signoff/ota.toml` ends SIGNOFF PASS (DRC, LVS, and
an open-loop gain of 50.48, 48.12 and 52.39 dB at tt, ss_hot and ff_cold), and its fault,
`tests/faults/ota_array_unit.patch`, which now changes the last M16 column of the pattern to M15, is
caught by LVS. `tests/faults/one_unit_m14.patch` now turns the second unit of M14, at the left end
of the second row, into a dummy, and under it the booster bench at tt reads an inversion gain of
-1.315 V/V (`signoff sim`, a copy of commit 8289a4a with the patch applied), against -0.971 V/V
without it. `make rules` is clean on both cells.

On the redrawn extracted ota (`signoff sim`, commit c2a118b, ota joined and cmfb extracted) the
hold loop has 63.76 degrees of phase margin at tt, 66.18 at ss_hot, 60.03 at ss_cold and 61.64 at
ff_cold (`loop_ac`), against 64.03, 66.43, 60.27 and 61.93 on the old layout. The step bench gives
242.26 and 241.95 V/us and a settling error of 0.0399% at ss_hot, and 361.2 and 360.3 V/us and
0.0335% at ss_cold.

### Common-mode step

`benches/cm_step.sp` (`make cm_step`, outside CI) holds a 0.2 V differential input in the
whole-circuit bench at tt and raises the input common mode by 40 mV in the hold before the sample
that ends at 425 ns. It runs the same transient again without the step and prints the change of the
held differential output at 22 ns into each of the five holds that follow. The fixture,
`benches/whole_circuit.spice`, now adds v(vcm) to both inputs, where vcm is 1 Ohm to ground and
carries no current unless a deck drives one. The held value before the step agreed to 0 uV in every
run. The layouts before and after were built from commits b612502 and c2a118b with the same
`layout/fingers.py`.

| Hold after the step | 1 | 2 | 3 | 4 | 5 | Unit |
|---|---|---|---|---|---|---|
| schematic | 14.9 | 55.0 | 82.5 | 98.1 | 106.4 | uV |
| extracted, old layout | -76.0 | -35.2 | 3.2 | 26.5 | 38.9 | uV |
| extracted, redrawn | 28.2 | 65.0 | 98.8 | 120.2 | 132.3 | uV |
| redrawn less schematic | 13.3 | 10.0 | 16.3 | 22.1 | 25.9 | uV |
| old layout less schematic | -90.9 | -90.2 | -79.3 | -71.6 | -67.5 | uV |

The layout's own share of the change fell from about 90 uV to 10 to 26 uV per 40 mV step, within the
design target of 40 uV. The change itself still grows over the holds as R3/R4 settle, and the
schematic alone reaches 106 uV by the fifth hold, so the total change meets 40 uV only in the first
hold. That part lies in the circuit, not in the layout, and was not looked into further. Each
extracted run took about 126 s of CPU and each schematic run 71 s.

## Phase margin below 60 degrees with four links for a and b

The first redrawn ota gave a and b a track on each side of the sinks and output-gate channels and
joined the two by a second metal4 link of each net, from the array's channel down to the output
gates. The two nets were equal within 0.6 fF, but each carried about 96 fF against 83 and 90 fF
before, and the hold loop's phase margin at ss_cold fell to 59.48 degrees (`loop_ac`, redrawn
extracted ota, commit 8b3470b). The second links are gone, and the two tracks of each net now meet
through a crossover at the centre of each channel, which brought a and b to 88.3 and 87.9 fF and
the margin back to 60.03 degrees.

## Drains of the two array rows on one metal2 column

With the second row reversed, a unit of M1 in the first row stood above a unit of M2 in the second at
the same x, and their drains climbed on one metal2 column to a and to b, which the track check of
`layout/common.tcl` refused ("metal2 wires of b and a collide"). The units of the second row now
face the other way, so their drains climb from the other contact.

## Held output noise over the 340 uV row

Integrated from 1 MHz, the `noise` deck left out about 85 uV of flicker noise and added kT/C as
2kT/Cs (91 uV) where 2kT/(β·Cs) is 103 uV. The deck now takes the ota's input-referred density from
an open-loop `.noise` of a copy of the ota, multiplies it by the hold loop's closed-loop response
A/(1 + A·β), and integrates from 1 kHz. A is the Tian loop gain over the top-plate ratio, which
removes the R3/R4 leak that opens the static loop below 300 kHz (A reads 50.56 dB at 1 kHz at tt,
as `ota_ac` does), and β is measured. At tt, ota and cmfb extracted, the total is 376.7 uV against
the 340 uV row (ota 362.4 uV, kT/C 103.0 uV). The sinks M3/M4 give 202.7 uV of the ota part, M15/M16
160.1 uV, M1/M2 157.4 uV, M7 to M10 138.0 uV and R1/R2 105.5 uV, so the first stage must be resized
to meet the row. The row stands on the pending list until then.

## Bootstrap cascode drain on the boosted gate

The stress rows read every MOS device of the project's own cells over the step and test sequences.
The only junction over the kit's 1.6 V is the drain of the cascode M8 of each bootstrap, an n+
diffusion on the boosted gate whose bulk is the substrate, so it sees the input plus the boost:
1.90 V at tt and 2.07 V at ff_cold in both sequences (step and testmode, ota extracted). The gate discharge path was
redrawn three times with a PMOS in place of M8, each tried on the block bench
(`benches/blocks/bootstrap_tb.sp`) at ff_cold, where the present switch reaches 2.04 V on its
gate, 89.4 Ohm at the top of the input range, 0.155 ns turn-off and 0.6 uV of gate in the off phase.

1. PMOS with its gate on vss and its n-well on the gate. It conducts while the gate is boosted, so
   the stack node follows the gate to 2.02 V and the n+ junctions move to M9 and M11, and the gate
   rests at 239 mV in the off phase.
2. PMOS with its gate and n-well on the top plate. It stays off during the boost, but the top plate
   is back at vdd in the off phase, so the gate never falls below 1.21 V and the switch stays on.
3. PMOS with its gate on ph and its n-well on the gate. It conducts during the boost whenever the
   input exceeds its threshold, and the stack node reaches 2.03 V.

A PMOS can pull the boosted gate only down to one threshold above its own gate, and to stay off
while the gate is boosted its own gate must be boosted as well. The nodes that are boosted in the on
phase (the gate and the top plate) are not low in the off phase, so a discharge path of PMOS devices
needs another boosted node that falls to ground, which has the same problem. An NMOS in the kit's
isolation box with its p-well on the stack node would hold every junction within 1.6 V, but it keeps
an n+ junction on the boosted gate, so it was not taken. The bootstrap is unchanged, and both
junction rows stand on the pending list with their figure.

## Latch output gates over the drain-source rating at ff_cold

The stress row of the test sequence reads 1.543 V from drain to source on the inner PMOS of one of
the latch's two output NOR gates (sg13g2_nor2_1) at ff_cold, against 1.5 V (testmode, ota
extracted, latch on its schematic). The stack node between the two series PMOS devices of each NOR
gate floats while both are off and is kicked 0.22 V above the 1.32 V supply when the gate inputs
switch, and the StrongARM outputs rise 0.14 V above the supply at the clock edge. The other corners
read 1.26 to 1.41 V.

The NOR gates are kit standard cells, which the stress rows leave out as they leave out the clkgen,
but the device list took every device below a cell of the project's own, so the kit cells placed
inside the latch were read as latch devices. The list now takes a device only where its immediate
parent is one of the project's cells, and names the kit cells it leaves out with their device
counts. The test sequence at ff_cold then reads 1.448 V (Vgd of a precharge device, M10 or M11, of the
latch, `signoff sim` of the test mode at ff_cold after the merge of the redrawn ota and cmfb), and
the row is met. The NOR gates' 1.543 V stays in the datasheet as a kit-cell figure.

## Output common mode from a fixed-current cmfb replica

The whole circuit settled its outputs at vocm -4 mV (tt), -18 mV (ss_hot), -53 mV (ss_cold) and
+4 mV (ff_cold). The vcmref replica MN6 was one MC finger at a fixed 9.2 to 10.1 uA under a cascode
of its own, 6 to 51 mV into triode, while MC1/MC2 sit saturated and take whatever M9 leaves beyond
M11. That share follows the barrier lowering of the 0.13 um mirror and falls to 5.6 uA a finger at
ss_cold. With the outputs forced to vocm by a bench servo, vcmc had to sit 3, 11, 32 and -3 mV away
from vcmref (operating point, schematic). vcmref now comes from a third of an output leg in the bias
cell: four M1 units into five M3 fingers copy a and b, and MR5, MR7, MR9, MR9c, MR11c and MR11
repeat the leg at a third of its finger counts, with one MC finger (MRC) diode-connected under
MR11c. The same servo then needs vcmc within 1.0 to 1.7 mV of vcmref at every corner, and the hold
bench settles the outputs at vocm +4.5, +0.3, -0.4 and +9.7 mV at tt, ss_hot, ss_cold and ff_cold
(extracted ota, final design).

## Bias reference sink without a cascode

MB3, which feeds the PMOS reference pref, sat at about 0.6 V of drain voltage against 0.2 V on the
MB1 diode, so it carried 12.0, 11.0, 11.5 and 13.2 uA at tt, ss_hot, ss_cold and ff_cold, and the
ncas, vcasn and vcmref branches copied the error. MB3 now has the cascode MB3c on ncas like MB1c.
The plain MB3 had been kept to start ncas, so a start-up device MSU (0.5u/1u) runs from pref to ncas
with its gate on ibias: with the mirrors off the bench current lifts ibias and MSU pulls pref down
and ncas up, and in operation its gate sits 0.22 to 0.27 V under its source. MB3 now carries 10.11,
10.02, 9.98 and 10.21 uA, and the margins bench reads the largest branch error (MB1, MB3, MB2, MP7
and M17) as 0.84, 0.64, 0.87 and 2.10% at tt, ss_hot, ss_cold and ff_cold. The lower ncas leaves the booster sink M17 38 mV clear of triode at
ss_cold (50 mV at tt).

## Output legs at the swing peaks

At ±0.4 V of output difference about vocm each stack has vdd/2 - 0.2 V, which is 0.34 V at ss_hot.
PSP's saturation voltage of the 2 um fingers at 85 C does not fall below 129 mV however small the
current (a gate sweep of single fingers at ss_hot), so two stacked devices can have at most about
40 mV of margin each there, and about 10 to 20 mV at the leg currents that the slew rate needs. The
`margins` bench forces the outputs to 0 and ±0.4 V with sources whose currents the input difference
and vcmc servo to zero, and prints the least Vds - Vdsat of M5 to M12, the cascodes and MC1/MC2.

| Attempt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vcasn and vcasp from pref currents into RN/MN4 and MP5/RP (as before) | 14.9 mV | -2.3 mV | 51.1 mV | 10.1 mV |
| cascode gates swept with ideal sources, best of each corner | 56.6 mV | 7.9 mV | 51.7 mV | about 100 mV |
| vcasn and vcasp from taps of rppd dividers on cascode replicas | 52.1 mV | 7.5 mV | 41.4 mV | 92.2 mV |

The last row is built: vcasn is an M11c replica (MN4) on a tap of a divider from vdd and vcasp an
M10c replica (MP5) above a divider to vss, so x11 and vdd - x10 follow the swing peaks with the
supply. The 50 mV row stays unmet at ss_hot for the reason above and at ss_cold, where vcasp sits
about 10 mV above its best value. The divider's long rppd segments from vdd stalled the operating
point at -20 C in a bench copy, so they are split in segments of at most 30 um, and the margins deck
reads the bench current from the mirror device instead of a 0 V source in series with ibias, which
by itself made its operating point fail at ss_cold.

## DC gain at the hot, low-supply crossings

At ff, 1.08 V, 85 C with bcs passives the gain was 45.95 dB. Raising R1 to 7 um gave 47.8 dB but
cut the phase margin at ff_cold from 61.1 to 56.1 degrees, and 0.3 um PMOS cascodes gave 47.6 dB
with 1.5 degrees less margin (ota_ac crossing and loop_ac, extracted ota). The NMOS cascodes
M11c/M12c are now 0.4 um, which raises the output resistance where MC and M11 run close to triode.

On the redrawn ota with R1/R2 at 5 um and M11c/M12c at 0.4 um, `make crossings` of 8a8ccb5 reads
46.18 dB at `ff_low_hot`, 46.26 dB at `sf_low_hot` and 46.9 dB at `fs_low_hot`. A third attempt
lengthened the four active R1/R2 segments of the extracted ota from 5 to 5.6 um (hand-run decks):
the gain at `ff_low_hot` rose to 46.95 dB, and the hold-loop margin at ff_cold fell from 64.2 to
60.9 degrees, under the 63 degree target. The first-stage pole at a and b moves with R1 as the gain
does, and the output legs at 1.08 V and 85 C have no headroom to give (the `leg_margin` row), so
the 47 dB target stays missed at those three crossings, inside the 45 dB row.

## Held-output noise over 340 uV at tt

The noise bench gives 370.2 uV at tt (ota 355.6 uV, kT/C 102.9 uV) with the replica bias and the
landed ota (bias of commit 22a1d6a, extracted ota). The integrated noise goes with the input density
times the closed-loop bandwidth, and the bandwidth is held by the settling at ss_hot, so the changes
tried below moved it little. The figures are an open-loop .noise of the extracted ota at tt shaped by
the closed loop with beta = 0.85, which reads 394.8 uV for the landed ota.

| Attempt | Estimate at tt | Margin at ff_cold | Gain at ff, 1.08 V, 85 C |
|---|---|---|---|
| R1/R2 at 7 um | 413.5 uV | 56.1 deg | 47.8 dB |
| R1/R2 at 5 um | 376.8 uV | 66.5 deg | 45.6 dB |
| pair current 1.25 times (MB2 5 units into MP1 4 units, M17 5 units, M3/M4 24 fingers), R1 at 5 um | 375.6 uV | 64.4 deg | 46.2 dB |
| R1 at 5 um, 0.3 um PMOS and 0.4 um NMOS cascodes | 380.7 uV | 64.7 deg | 47.2 dB |

The last two found no operating point in loop_ac at ss_cold, and none reaches the 325 uV of ota
noise that 340 uV in total needs, so the ota keeps its first stage. With the final bias and 0.4 um
NMOS cascodes the noise deck itself finds no operating point at tt (gmin and source stepping fail),
so no figure of the final design is given here.

## Hold-loop margin against the 63 degree target

With the final design the loop_ac bench gives 64.3, 68.1, 62.3 and 60.7 degrees at tt, ss_hot,
ss_cold and ff_cold (extracted ota with fingers joined, bias on the schematic). The locked 60 degrees
hold, but ss_cold and ff_cold miss the 63 degree target, and an extraction that keeps each finger's
gate fringe capacitance is expected to cost about 1.8 degrees more. R1/R2 at 5 um would give about
5 degrees at ff_cold at a cost of 1.2 dB of gain at the hot, low-supply crossings.

## Hold-loop margin under 60 degrees at ff_cold after the merge

With the new bias and the 0.4 um output cascodes on the redrawn ota, whose joined netlist keeps the
whole gate fringe, `loop_ac` read 58.59 degrees at ff_cold and 60.32 at ss_cold, against the 60
degree row (`signoff sim` of e180c5e). Each change had cost 2 to 3 degrees on its own. Putting the
cascodes back to 0.3 um gave 59.08 at ff_cold, so the loss was the pole at A and B. R1/R2 of 5 um
in place of 6 um lower A1 and move that pole up: 64.23 at ff_cold, 67.54 at tt, 70.92 at ss_hot and
65.85 at ss_cold. The DC gain falls about 1.3 dB (50.13, 47.20, 52.57 and 52.27 dB), and the lowest
crossing is 46.18 dB at ff, 1.08 V, 85 C (`measure.crossings --bench ota_ac`), inside the 45 dB
row but short of the 47 dB design target. R1/R2 at 5.5 um with 0.3 um cascodes gave 61.8 degrees at
ff_cold, too close to the row, so the margin was taken over the crossing target.
The noise at tt moved from 376.7 to 368.8 uV with it (noise bench, extracted ota), since R1/R2 are a
smaller share of the first stage's noise than A1 is of the mirrors'.

With R1/R2 at 5 um the hold-loop operating point failed at ss_cold (gmin and source stepping, a
singular matrix in the vcasp divider), as the old nodeset still named the bias levels of the
previous bias cell. The nodeset of the ac fixtures now carries the new bias levels, and the hold
loop gives every node 1 TOhm to ground, which moved no printed figure at ff_cold, tt or ss_hot. The
noise deck, whose open-loop copy of the ota found no operating point at tt, gets a nodeset for
that copy's outputs and control node.

## Margins bench hanging at ss_cold

With R1/R2 at 5 um the operating point of the margins deck at ss_cold failed at -0.4 V of forced
output difference, and with the first nodeset it hung for minutes in gmin stepping. The servo
sources that null the forcing currents make a stiff loop, and neither larger step counts, a higher
gmin nor a supply-ramped transient (time step too small) got through. The deck now solves the
operating point at zero difference, where it converges, and reaches the target by a dc sweep in
twenty steps, with the nodeset at the new bias levels and 1 TOhm on every node. The figures at the
four corners equal those of the earlier operating points where both ran (52.1, 7.5, 41.4 and
92.2 mV, `signoff sim` of the margins bench). The residual of the servos is now checked over the
whole sweep.

## Model's ota deck without an operating point at ss_cold

The `bash .ci/run` of 5a9faba ended `SIGNOFF FAIL`: the model bench's open-loop ota deck found no
operating point at ss_cold (gmin and source stepping, then the transient fallback, failed), so the
model agreement was not measured there and the S1e fault could not be judged. The open-loop fixture
now gives every node 1 TOhm to ground, as the hold loop does. ota_ac and booster, which include the
same fixture, moved by less than 0.01% at the four corners (`signoff sim` of 1da842e).

## CI time over the aim again

The run of 5a9faba took 37 min 1 s and 202 CPU-minutes on 8 cores, against 22 min 37 s and 113
CPU-minutes for b612502, and a run of `make crossings` shared its last 7 minutes. The whole-circuit
transients run about 40% longer (sfdr 994 s a corner against 684 s, step 270 s against 184 s): the
joined ota now keeps every finger of M3/M4 and of the trim replicas as an instance of its own, and
the bias cell has a copy of an output leg. The noise, margins and stress readings add little. No
bench was shortened, and the time stays over the aim.

## Operating points that fell back on ngspice's transient

The `bash .ci/run` of ac11bfa ended `SIGNOFF FAIL` on the S1e fault: with S1e of one side at half
width, the model's hold-loop deck at ss_cold failed gmin stepping, source stepping and the transient
fallback, so the model agreement gave no value and the fault could not be judged. The same run
noted that ota_ac, loop_ac and booster reached their operating points only by the transient
fallback, which leaves a node wherever the fallback's time ran out: loop_ac at ss_cold read 65.85
degrees at 144.7 MHz that way, against 65.59 degrees at 139.2 MHz from a converged operating point,
and the noise bench at ss_cold read 456.5 uV on one such point against 316.5 uV on a converged one.
The cause is the starting point: the old nodeset named eight bias nodes at absolute voltages, left
the bias cell's mirror and replica nodes, the top and bottom plates and the servo nodes free, and
put the nodes that hang from the supply at the same voltage at 1.08 and 1.32 V.

`benches/bias_seed.spice` now seeds every internal node of the bias cell, with the nodes below the
supply written as vdd less their drop, so one seed serves every corner. The hold loop adds its top
plates at vcmi and its bottom plates and outputs at mid supply, the open loop its servo at zero, and
the noise bench's open-loop copy its outputs and servo. Runs of the model's beta and ota decks,
loop_ac, ota_ac and booster at the four corners, with and without the S1e fault, all converged
without a fallback (hand-run decks of the extracted ota, then `signoff sim` of booster, ota_ac,
loop_ac, noise and margins at ss_cold). The figures that had converged before are unchanged to the
printed digits; the model at ss_cold with the fault reads 6.76 mV against the 2 mV row
(`signoff sim` of the model bench on a copy with the fault's patch), so the fault is caught.
The decks that run as the project's own commands (margins, the trim search) now make relative
includes absolute as the model's decks do, through one helper in `measure/common.py`.

## Matched fingers on one line at a corner

The whole-circuit transients ran about 40% longer once every finger of the matched devices was an
instance of its own, and the CI run of 5a9faba took 202 CPU-minutes. A run of 400 ns of the sfdr
deck at ss_hot with `.options acct` spent 42.0 of 47.3 s loading the matrix, that is evaluating the
devices, and 2.4 s factoring it, so the time follows the number of PSP instances: with the ota's
identical fingers on one line each, the same run took 26.1 s. Raising the sfdr deck's largest time
step from 200 to 500 ps saved only 6% (1.5 us of sfdr at ss_hot: 189 s against 177 s), because the
clock edges set the steps, so the deck keeps 200 ps.

`layout/fingers.py` now writes the fingers of a matched device that are identical in nets,
orientation, size and junctions as one line with m equal to their count, and never averages them;
fingers that differ, such as the two orientations of a unit, stay lines of their own. The joined ota
holds 120 MOS lines against 270. At a corner the kit computes the same for each of those fingers, so
the line stands for them exactly; the time steps that ngspice picks then differ slightly. The trim
search, the only bench that draws mismatch, splits every m of a kit MOS back into instances of their
own (`one_instance_each` in `measure/trim.py`) before it simulates, so each finger draws its own
sigma(W) and sigma(L) as before. Split back, the new netlist holds the same 520 MOS devices with the
same nets, sizes and junctions as the old one split back (a comparison of the two device lists).

On one build, `signoff sim` at the corners named gave:

| Bench, corner | Figure | Every matched finger a line | Identical fingers on one line |
|---|---|---|---|
| `loop_ac` ss_cold | pm_deg, crossover_mhz | 65.592, 139.19 | 65.592, 139.19 |
| `ota_ac` ss_cold | gain_db, ugf_mhz | 52.569, 189.45 | 52.569, 189.45 |
| `noise` tt | total_uv | 368.76 | 368.76 |
| `step` tt | slew_rise_vus, slew_fall_vus | 287.54, 286.74 | 287.53, 286.57 |
| `step` tt | settle_error_pct | 0.032748 | 0.032742 |
| `step` tt | stress_junction_max | 1.8981 | 1.8978 |
| `step` tt | run time | 259 s | 153 s |

The single-ended fall slews of the step deck, which no row judges, moved from 209.9 and 202.3 V/us
to 222.7 and 193.3 V/us: they are the steepest points of the common-mode kick at the edge, which the
different time steps resolve differently, while their differential sum is the same to 0.06%.

Magic's own netlist of the same layout, run through a copy of `signoff/hokamp.toml` outside the
project whose `extracted` key names `build/extracted/ota.spice` (commit 5bec5c6), read 65.592
degrees and 139.19 MHz in `loop_ac` at ss_cold and 52.569 dB and 189.45 MHz in `ota_ac` at ss_cold,
as the joined netlist does. `step` at tt on it read 287.53 and 286.71 V/us, 0.032747% and 1.8982 V
of junction stress, within 0.05% of the joined netlist on each of them. Its single-ended fall slews
read 208.2 and 203.2 V/us, so those two figures move with the netlist's time steps by up to 7%.

`bash .ci/run` of 22888cd, in a fresh clone with an empty HOME and no other simulation on the
machine, then took 20 min 46 s and 120.7 CPU-minutes (user time), against 37 min 1 s and 202 for
5a9faba, and ended `SIGNOFF OPEN` for hokamp with only the pending rows failing and every fault
caught. Its worst CMRR sample reads 60.24 dB against 59.6 dB before: the circuit is the same, and
the split netlist makes the trim search draw each finger on its own, so the 30 samples are other
draws.
