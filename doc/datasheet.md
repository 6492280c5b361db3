# hokamp sample-and-hold

hokamp is a fully-differential sample-and-hold for the ADC front end of a data-acquisition chip on
IHP SG13G2. It samples a 0.8 Vppd input on 1 pF of cap_cmim per side and holds it in a flip-around
loop at 20 MS/s. The hold amplifier is a tail-less class-AB OTA whose common-mode rejection is
restored by a CMRR booster and a seven-bit balance trim. A StrongARM latch and a test sequencer check
both full-scale levels in production test. Every device is sg13_lv, for 1.08 to 1.32 V and -20 to
85 C.

## Pins

| Pin | Type | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `inp`, `inn` | analog in | 0.8 Vppd full scale, common mode equal to `vocm`. Sampled when the top-plate switches open, just after the rising edge of `clk`. An input that steps must not change before then, and the benches move it 12.5 ns after the edge |
| `outp`, `outn` | analog out | held output, valid from 20 ns after the rising edge of `clk` to the falling edge, 1 pF load per side |
| `vocm` | analog out | VDD/2 from an rppd divider, the input common mode for the driver (high impedance, must be buffered) |
| `ibias` | analog in | 10 uA sourced into the pin |
| `clk` | digital in | 20 MHz, 50% duty, low samples and high holds |
| `trim0` to `trim6` | digital in | booster balance trim, static, code 64 is nominal |
| `ten` | digital in | test enable, clocks the latch at the end of each hold |
| `thp`, `thn` | analog in | latch threshold pair |
| `cmp` | digital out | latch decision, high when `outp - outn` exceeded `thp - thn` at the end of the last hold |

## Operation

While `clk` is low, each input charges its Cs through a bootstrapped switch, the top plates are held
at the OTA's input common mode `vcmi`, and the outputs are shorted together. The top-plate switches
open before the input switches, so the sampled charge does not depend on the signal. While `clk` is
high, the bootstrapped output switches connect each Cs across the OTA, and the outputs settle to the
sampled differential input. The output leaves reset at zero in every hold, so a held full-scale
level is a 0.4 V differential step from zero, settled within 20 ns.

The output common mode is set by a switched-capacitor CMFB to `vocm`. The booster senses the input
common mode of the OTA through R3/R4 and cancels its current in the first stage, so the tail-less
pair rejects it. The residue from mismatch is nulled once by the seven-bit trim code, which a search
of the common-mode gain over the code finds for each part (`measure/trim.py`). The nominal code is
64. The code is found at one supply and temperature, 1.2 V and 27 C, where the CMRR rows hold. The
trimmed CMRR at the ends of the supply and temperature range is not characterized, and a code found
at 1.2 V and 27 C is not guaranteed to keep every part above 50 dB there.

The supply may ramp from zero with the clock running. The bias and the output common mode settle
within the start-up time given below.

## Characteristics

The tables of this section and of the test mode and the model are written by `doc/tables.py` from
one `bash .ci/run` (that is, `make test`) of commit 22888cd in a fresh clone with an empty HOME, on
2026-12-26. That run ended `SIGNOFF PASS` for cmfb and ota and `SIGNOFF OPEN` for hokamp, whose
unmet rows are all on the pending list. In it the ota and the cmfb are simulated as drawn and
extracted (capacitance only), and the bias, bootstrap, sampler, clkgen and latch on their schematics
with estimated wire loads. The logic rows come from Icarus and from the sequencer's flow, which
times its own slow and fast corners. A row with one value holds at tt alone, and the CMRR rows give
the worst of 30 fixed-seed mismatch samples.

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

The slew rows give the largest rate of change of `outp - outn`, the steepest slope on a 10 ps grid
between 20% and 80% of the 0.4 V transition. The average slope from 10% to 90% is lower, because the
transition ends in linear settling. At ss_hot it is 141.5 V/us rising and 140.8 V/us falling, read
from the record of `signoff sim signoff/hokamp.toml step --corner ss_hot` on commit 407a694 (ota and
cmfb extracted).

### Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of
the held output is an estimate from `.noise` plus kT/C. The `noise` bench takes the OTA's
input-referred density from a `.noise` run of an open-loop copy of the OTA on the same bias, flicker
noise included, and shapes it by the closed-loop response of the hold loop, A/(1 + A·β). The OTA
gain A is the hold loop's Tian loop gain divided by the ratio of top plates to outputs, so it carries
the hold-phase loads. The static hold loop itself cannot be integrated below about 300 kHz, because
R3 + R4 then short the top plates across Cs and open the loop, which the reset of every sample never
lets happen. β is the real part of the inverse of that ratio, which the R3/R4 leak does not move,
and Cs is measured on a sampler instance at the same corner. The OTA part is integrated from 1 kHz to
10 GHz (`ota_uv`), the sampled charge adds 2kT/(β·Cs) (`ktc_uv`), and the two add in power
(`total_uv`). All figures are rms and differential. `measure/noise.py` also splits the OTA part by
device group, which it finds by connection, so that the schematic and the extracted netlist group
alike.

The row `noise` holds the total to at most 340 uV at tt, and the stretch row `noise_corners` prints
it at every corner. The figures below are from the `bash .ci/run` of commit 22888cd named under
Characteristics, with the ota and the cmfb extracted and the other blocks on their schematics.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OTA input density at 1 kHz (`density_first_nv`) | 834.9 nV/√Hz | 977.5 nV/√Hz | 714.1 nV/√Hz | 720.7 nV/√Hz |
| feedback factor (`beta`) | 0.7932 | 0.8119 | 0.8068 | 0.7716 |
| Cs (`cs_pf`) | 0.9995 pF | 1.0992 pF | 1.0987 pF | 0.9000 pF |
| OTA in hold, 1 kHz to 10 GHz (`ota_uv`) | 354.3 uV | 357.2 uV | 303.8 uV | 354.1 uV |
| sampled 2kT/(β·Cs) (`ktc_uv`) | 102.2 uV | 105.3 uV | 88.8 uV | 100.3 uV |
| total (`total_uv`) | 368.8 uV | 372.4 uV | 316.5 uV | 368.0 uV |
| SNR for a full-scale sine (0.283 V rms) | 57.7 dB | 57.6 dB | 59.0 dB | 57.7 dB |

The total misses the 340 uV row at tt by 29 uV, and the row stands on the pending list. The OTA
part splits among its devices as follows (each group's share of `ota_uv`, rms, from the same run).
M15/M16 must keep their gm equal to that of M1/M2 for the booster, so they add as much noise as the
input pair.

| Group | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M3/M4 sinks (`ota_m3_m4_uv`) | 190.5 uV | 187.6 uV | 172.4 uV | 193.1 uV |
| M15/M16 with the trim replicas (`ota_m15_m16_uv`) | 150.0 uV | 146.5 uV | 132.9 uV | 153.6 uV |
| M1/M2 input pair (`ota_m1_m2_uv`) | 147.5 uV | 144.7 uV | 130.8 uV | 150.4 uV |
| M7 to M10 mirrors (`ota_m7_m10_uv`) | 149.2 uV | 162.4 uV | 114.4 uV | 139.6 uV |
| R1/R2 (`ota_r1_r2_uv`) | 108.2 uV | 107.3 uV | 88.9 uV | 109.3 uV |
| the rest, bias and cmfb included (`ota_rest_uv`) | 105.1 uV | 110.1 uV | 82.4 uV | 101.9 uV |

### Offset and CMRR over mismatch

The offset is not trimmed. Over 30 fixed-seed mismatch samples at tt on the schematic netlists, with
the trim at code 64, the held differential offset has a mean of -0.58 mV and a sigma of 8.07 mV, and
its worst sample is -27.23 mV (sample 18). The other 29 samples lie between -13.93 and 10.51 mV.
These figures come from `make mismatch` on commit 407a694, and the method is in `doc/mismatch.md`.

The CMRR row is the worst of 30 samples after the trim search. The untrimmed CMRR of the same
samples, at code 64, is plotted beside it, from the sign-off run named above; it runs from 21.1 to
58.1 dB, the trim codes found run from 17 to 92, and the worst trimmed sample reads 60.24 dB. The
search splits every finger of the joined ota into an instance of its own before it draws mismatch,
so these samples are other draws than those of earlier runs (which read 59.6 dB at worst).

![CMRR over the mismatch samples](cmrr_samples.png)

### Step response

The differential output of the step bench's first stretched hold at each corner, and its error
against the line that the bench fits between 200 and 300 ns after the hold edge (the band is the
0.1% row), from the sign-off run named above.

![step response](step_response.png)

### Device stress

The `step` and `testmode` benches read the peak of every terminal pair of every MOS device of the
bias, ota, cmfb, bootstrap, sampler and latch cells over their whole transient. The devices are
taken from the netlist that ngspice runs (214 device lines with the ota extracted, whose identical
matched fingers share a line, as they share every terminal voltage), so the extracted ota is read by
its own device names. A device is read
where its immediate parent is one of these cells. The kit's standard cells are outside the rows:
the clkgen is built of them, and so are the latch's output buffers and NOR gates (110 devices in
all), as are the two devices of the bench's current mirror. The kit's sg13_lv limits are 1.5 V from
drain to source (model header) and 1.6 V on every terminal pair (MOS parameter library). The rows
hold Vgs, Vgd and Vds to 1.5 V and Vdb and Vsb to 1.6 V. The figures below are from the
`bash .ci/run` of commit 22888cd named under Characteristics.

| Figure | Sequence | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| worst Vgs, Vgd or Vds (`stress_channel_max`) | step | 1.254 V | 1.143 V | 1.164 V | 1.369 V | 1.5 V |
| worst Vgs, Vgd or Vds (`stress_channel_max`) | test | 1.317 V | 1.181 V | 1.187 V | 1.448 V | 1.5 V |
| worst Vdb or Vsb (`stress_junction_max`) | step | 1.898 V | 1.740 V | 1.743 V | 2.056 V | 1.6 V |
| worst Vdb or Vsb (`stress_junction_max`) | test | 1.902 V | 1.742 V | 1.744 V | 2.059 V | 1.6 V |
| worst Vgb (`stress_vgb_max`) | step | 1.898 V | 1.740 V | 1.743 V | 2.056 V | |
| worst Vgb (`stress_vgb_max`) | test | 1.902 V | 1.742 V | 1.744 V | 2.059 V | |

Both junction rows are unmet at every corner and stand on the pending list. The worst junction is
the drain of the cascode M8 of each bootstrap, an n+ diffusion on the boosted gate whose bulk is the
substrate, so it sees the input plus the boost. The worst channel voltage of the test sequence is
the gate-drain voltage of the latch's precharge device M11 at ff_cold (1.448 V), while the
StrongARM outputs rise above the supply at the clock edge. The latch's output NOR gates, which are
kit cells and outside the rows, reach 1.543 V from drain to source at ff_cold, because the node
between their series PMOS devices is kicked 0.22 V above the supply.

The worst Vgb belongs to M1, M2 and M12 of the bootstraps, whose gates sit on the boosted node. A
bootstrapped gate exceeds 1.6 V to the bulk only while the switch conducts, with its channel
inverted, so the oxide then carries the gate-source and gate-drain voltage (at most 1.37 V at
ff_cold), not the gate-bulk voltage.

Every terminal on a node that rises more than 0.1 V above the supply is listed by the benches in
`stress.txt` of their run folder. In each of the four bootstraps these are the gate and the top
plate of the boost capacitor.

| Node | Terminals |
|---|---|
| `gate` | M1, M2, M4 and M12 gates, M5 drain (p+ in the n-well on `top`), M8 drain (n+ in the substrate) |
| `top` | M4 and M5 sources and their n-well, C1 top plate |

In the test sequence the latch's StrongARM outputs (`outp`, `outn`) also rise above the supply for a
moment. Their terminals are the drains of M6 to M11 and the gates of M6 to M9 and of the kit
inverters on `outp`/`outn`.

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

The sample is taken when the top-plate switches open, just after the edge that starts its hold, and
`in_negative` can move at that same edge to select the next input. The tester must keep the input
steady until the switches have opened, and the `testmode` bench moves it 12.5 ns after the edge.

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

The `testmode` figures at each corner, from the sign-off run named under Characteristics, with the
held differential output (`held1_mv` to `held4_mv`) of the four readings in the order of the table
above:

<!-- begin testmode: written by doc/tables.py from a sign-off run -->
| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `pass_word` | 3 | 3 | 3 | 3 |
| `held1_mv` | 397.6 | 396.8 | 398.2 | 398.0 |
| `held2_mv` | 397.6 | 396.8 | 398.2 | 398.0 |
| `held3_mv` | -397.6 | -396.7 | -398.1 | -398.1 |
| `held4_mv` | -397.8 | -396.9 | -398.3 | -398.2 |
| `cm_offset1_mv` | -0.3853 | -0.6446 | -0.87 | -0.2683 |
| `cm_offset4_mv` | -0.1709 | -0.3792 | -0.5754 | -0.08499 |
<!-- end testmode -->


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
and the transistors over every hold from 225 ns on: the last twelve of the sixteen warm-up periods
and the two stretched holds at 825 ns and 1170 ns that the `step` bench reads. The four holds before
225 ns fall in the supply ramp and the settling of the CMFB from its preset, which the model does not
carry, so they are listed in `model_step.txt` of the run folder and not compared. The bench
then runs the model for 4096 samples of 0.8 Vppd at 20 MS/s with 223 cycles (1.0889 MHz) and prints
the SFDR of its held values, and it sweeps SCALE and OFFSET_V through the two full-scale steps of the
test mode against the latch window of 0.36 V to 0.44 V (`testmode_sweep.txt`). The pass edges are
the first and last swept values at which both steps pass, at steps of 0.001 and 0.5 mV.

The figures below are model against extracted layout, from the sign-off run named under
Characteristics: the ota and the cmfb are extracted (capacitance only) and the other blocks are
schematics.

![model spectrum at ss_cold](model_spectrum.png)

<!-- begin model: written by doc/tables.py from a sign-off run -->
| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `agree_mv` | 0.5726 | 0.435 | 0.7304 | 0.6866 |
| `sfdr_db` | 90.44 | 82.38 | 92.87 | 93.75 |
| `gain_db` | 50.13 | 47.20 | 52.57 | 52.27 |
| `gbw_mhz` | 193.2 | 142.8 | 189.4 | 253.1 |
| `slew_vus` | 295.7 | 203.5 | 280.4 | 407.4 |
| `acm` | 0.0009167 | 0.0007393 | 0.000829 | 0.001228 |
| `beta` | 0.7932 | 0.8118 | 0.8067 | 0.7716 |
| `leak_ns` | 491.7 | 600.6 | 590.1 | 396.2 |
| `offset_mv` | -0.06809 | -0.05652 | -0.05196 | -0.09452 |
| `cubic` | 0.000569 | 0.00137 | 0.0003878 | 0.0003852 |
| `pass_scale_min` | 0.906 | 0.907 | 0.904 | 0.905 |
| `pass_scale_max` | 1.106 | 1.108 | 1.104 | 1.105 |
| `pass_offset_min_mv` | -37.50 | -37.00 | -38.00 | -38.00 |
| `pass_offset_max_mv` | 37.50 | 37.00 | 38.00 | 38.00 |
<!-- end model -->

In the run named above, the SFDR of the model's 4096-point record lies 0.2 dB above the 128-point
`sfdr` bench on the transistors at ss_hot (82.38 against 82.21 dB), and below it at the other
corners: 1.3 dB at ss_cold (92.87 against 94.13 dB), 2.7 dB at tt (90.44 against 93.12 dB) and
6.5 dB at ff_cold (93.75 against 100.2 dB). The model also showed where the circuit was wrong: before the trim
switches that pass `vrep` were lengthened, the held samples at ss_cold drifted by about 1.1 mV over
the first microsecond, and the model disagreed there by 1.57 mV (design notes, Ota offset drifting at
ss_cold).

## Sequencer logic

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
one of them in a fresh clone, gave the same figures, and two runs in place wrote the same DEF. The
sign-off run of commit d5d658d, whose rows are under Characteristics, gave the same three figures.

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

![routed sequencer](sequencer_layout.png)

## Area

The drawn cells give their own outlines. The other blocks are estimated from their devices by
`measure/area.py` (`make area`): each device's footprint (gate with contacted diffusion, resistor
with its heads, MIM capacitor with its enclosure) is scaled by a factor for devices and one for
capacitors, fitted by least squares to the two drawn cells, and kit standard cells count their LEF
area at 70% row utilisation. The fitted factors are 5.89 for devices and 4.80 for capacitors, so an
undrawn block is estimated as loosely as the drawn ota and cmfb are packed. Wiring between the blocks
and the pin ring are not in the total. The table is from `make area` of commit 1da842e.

| Cell | Instances | Area each (um²) | Source |
|---|---|---|---|
| `bias` | 1 | 11139 | estimated |
| `bootstrap` | 4 | 1415 | estimated |
| `clkgen` | 1 | 417 | estimated |
| `cmfb` | 1 | 1910 | drawn |
| `latch` | 1 | 7347 | estimated |
| `ota` | 1 | 16814 | drawn |
| `sampler` | 1 | 7539 | estimated |
| blocks of the macro | | 50826 | |

The latch's two 1 pF threshold filter capacitors take most of its area. The routed test sequencer
is a separate block of 10060 um² (a 100.3 um square, of which 1457 um² are cells), given under
Sequencer logic.

![ota layout](ota_layout.png)

![cmfb layout](cmfb_layout.png)

## Conditions

Every bench drives the inputs through 50 Ohm per side and the clock through 50 Ohm, with 100 ps
edges, loads each output with 1 pF and feeds `ibias` from a PMOS mirror, so the pin sees a real
compliance. The whole-circuit benches ramp the supply from zero in 50 ns and read the held output
22 ns after each rising edge of `clk`. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the kit's resistors and capacitors at
their wcs corner on the slow corners and bcs on the fast one.
