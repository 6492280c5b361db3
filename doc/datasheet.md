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
| `inp`, `inn` | analog in | 0.8 Vppd full scale, common mode equal to `vocm` |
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
64.

The supply may ramp from zero with the clock running. The bias and the output common mode settle
within the start-up time given below.

## Characteristics

The tables of this section and of the test mode and the model are written by `doc/tables.py` from
one `bash .ci/run` (that is, `make test`) of commit d5d658d in a fresh clone with an empty HOME, on
2026-12-25, which ended `SIGNOFF PASS`. In that run the ota and the cmfb are simulated as drawn and
extracted (capacitance only), and the bias, bootstrap, sampler, clkgen and latch on their schematics
with estimated wire loads. The model rows compare the real-number model with that netlist, and the
logic rows come from Icarus and from the sequencer's flow, which times its own slow and fast
corners. A row with one value holds at tt alone, and the CMRR rows give the worst of 30 fixed-seed
mismatch samples.

<!-- begin rows: written by doc/tables.py from a sign-off run -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Status |
|---|---|---|---|---|---|---|---|
| Differential DC gain, OTA with booster and CMFB, 1 pF per output | at least 45 | 50.55 | 48.20 | 53.49 | 52.46 | dB | met |
| Unity-gain frequency, 1 pF per output | at least 120 | 216.2 | 170.5 | 223.5 | 267.4 | MHz | met |
| Phase margin of the differential hold loop | at least 60 | 65.66 | 67.97 | 62.07 | 63.63 | deg | met |
| Phase margin of the common-mode feedback loop | at least 45 | 90.85 | 91.13 | 91.18 | 90.92 | deg | met |
| DC CMRR, worst of 30 mismatch samples | at least 50 | 61.916 (tt sample 8) |  |  |  | dB | met |
| DC CMRR, worst of 30 mismatch samples, stretch | at least 60 | 61.916 (tt sample 8) |  |  |  | dB | met (stretch) |
| Booster inversion gain, sense node to replica gates | at least -1.1, at most -0.9 | -0.9709 | -0.971 | -0.9729 | -0.9696 | V/V | met |
| Replica transconductor gm over input-pair gm | at least 0.9, at most 1.1 | 1.038 | 1.032 | 1.036 | 1.049 | ratio | met |
| Slew rate of the rising differential output in hold, 1 pF per output | at least 200 | 295.9 | 247.1 | 367.4 | 349.1 | V/us | met |
| Slew rate of the falling differential output in hold, 1 pF per output | at least 200 | 294.5 | 245.8 | 364.1 | 347.5 | V/us | met |
| Error of a 0.8 V differential step 20 ns after the hold edge, of its final value | at most 0.1 | 0.03173 | 0.04653 | 0.05499 | 0.02567 | % | met |
| SFDR at 0.8 Vppd and 1.09375 MHz, 128 samples at 20 MS/s | at least 60 | 91.32 | 81.62 | 90.16 | 93.85 | dB | met |
| Supply power at 1.2 V, booster, CMFB, bias, clocks and latch included | at most 1.2 | 0.9383 |  |  |  | mW | met |
| Held output against the sampled input, whole circuit, typical corner | at most 8 | 2.058 |  |  |  | mV | met |
| Held output against the sampled input, whole circuit | at most 8 | 2.058 | 2.462 | 1.382 | 1.843 | mV | met |
| Settling of bias and output common mode after a supply ramp | at most 5 | 1.397 | 1.397 | 1.397 | 1.397 | us | met |
| Pass word of the co-simulated test sequence, both full-scale steps | at least 3, at most 3 | 3 | 3 | 3 | 3 | code | met |
| Model against extracted transistors, every held sample of the step bench | at most 2 | 0.3892 | 0.3395 | 0.2981 | 0.6006 | mV | met |
| SFDR of the model, 4096 points at 20 MS/s, slow corners | at least 66 |  | 81.98 | 94.38 |  | dB | met (stretch) |
| Failures of the sequencer's self-checking bench around the model | at most 0 | 0 |  |  |  | count | met |
| Unknown outputs of the sequencer after reset in Icarus | at most 0 | 0 |  |  |  | count | met |
| Routing and DRC violations of the sequencer's OpenROAD flow | at most 0 | 0 |  |  |  | count | met |
| Worst setup slack of the sequencer at the slow corner, 5% derate | at least 0 | 14.11 |  |  |  | ns | met |
| Worst hold slack of the sequencer at the fast corner, 5% derate | at least 0 | 0.1258 |  |  |  | ns | met |
| Worst drain-source voltage of any bootstrap device over the step sequence | at most 1.5 | 1.256 | 1.145 | 1.162 | 1.369 | V | met |
<!-- end rows -->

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
it at every corner. The figures below are from `signoff sim signoff/hokamp.toml noise --corner C` of
commit 006a213, with the ota and the cmfb extracted and the other blocks on their schematics.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OTA input density at 1 kHz (`density_first_nv`) | 776.6 nV/√Hz | 911.0 nV/√Hz | 679.2 nV/√Hz | 669.2 nV/√Hz |
| feedback factor (`beta`) | 0.7814 | 0.8006 | 0.7954 | 0.7591 |
| Cs (`cs_pf`) | 0.9995 pF | 1.0992 pF | 1.0987 pF | 0.9000 pF |
| OTA in hold, 1 kHz to 10 GHz (`ota_uv`) | 362.4 uV | 374.9 uV | 323.7 uV | 352.0 uV |
| sampled 2kT/(β·Cs) (`ktc_uv`) | 103.0 uV | 106.0 uV | 89.4 uV | 101.2 uV |
| total (`total_uv`) | 376.7 uV | 389.6 uV | 335.8 uV | 366.2 uV |
| SNR for a full-scale sine (0.283 V rms) | 57.5 dB | 57.2 dB | 58.5 dB | 57.8 dB |

The total misses the 340 uV row at tt by 37 uV, and the row stands on the pending list. The OTA
part splits among its devices as follows (each group's share of `ota_uv`, rms, from the same runs).

| Group | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M3/M4 sinks (`ota_m3_m4_uv`) | 202.7 uV | 205.8 uV | 189.5 uV | 199.2 uV |
| M15/M16 with the trim replicas (`ota_m15_m16_uv`) | 160.1 uV | 161.8 uV | 146.9 uV | 158.6 uV |
| M1/M2 input pair (`ota_m1_m2_uv`) | 157.4 uV | 159.6 uV | 144.6 uV | 155.2 uV |
| M7 to M10 mirrors (`ota_m7_m10_uv`) | 138.0 uV | 153.7 uV | 109.3 uV | 125.7 uV |
| R1/R2 (`ota_r1_r2_uv`) | 105.5 uV | 108.4 uV | 90.0 uV | 103.0 uV |
| the rest, bias and cmfb included (`ota_rest_uv`) | 98.3 uV | 105.5 uV | 79.5 uV | 92.5 uV |

### Offset and CMRR over mismatch

The offset is not trimmed. Over 30 fixed-seed mismatch samples at tt on the schematic netlists, with
the trim at code 64, the held differential offset has a mean of 3.90 mV and a sigma of 5.10 mV, and
its worst sample is 14.13 mV (sample 21). That run was made on commit 04d8c1b, before the trim
switches that pass `vrep` were lengthened, and was not repeated. Its method is in `doc/mismatch.md`.

The CMRR row is the worst of 30 samples after the trim search. The untrimmed CMRR of the same
samples, at code 64, is plotted beside it, from the sign-off run named above; it runs from 24.7 to
53.3 dB, and the trim codes found run from 31 to 93.

![CMRR over the mismatch samples](cmrr_samples.png)

### Step response

The differential output of the step bench's first stretched hold at each corner, and its error
against the line that the bench fits between 200 and 300 ns after the hold edge (the band is the
0.1% row), from the sign-off run named above.

![step response](step_response.png)

### Device stress

The `step` and `testmode` benches read the peak of every terminal pair of every MOS device of the
bias, ota, cmfb, bootstrap, sampler and latch cells over their whole transient. The devices are
taken from the netlist that ngspice runs (217 devices with the ota extracted), so the extracted ota
is read by its own device names. The clkgen is built of the kit's standard cells and is left out
(98 devices), as are the two devices of the bench's current mirror. The kit's sg13_lv limits are
1.5 V from drain to source (model header) and 1.6 V on every terminal pair (MOS parameter library).
The rows hold Vgs, Vgd and Vds to 1.5 V and Vdb and Vsb to 1.6 V. The figures below are from
`signoff sim` of commit fc61c7b, ota and cmfb extracted, the other blocks on their schematics.

| Figure | Sequence | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| worst Vgs, Vgd or Vds (`stress_channel_max`) | step | 1.256 V | 1.147 V | 1.171 V | 1.369 V | 1.5 V |
| worst Vgs, Vgd or Vds (`stress_channel_max`) | test | 1.407 V | 1.265 V | 1.298 V | 1.543 V | 1.5 V |
| worst Vdb or Vsb (`stress_junction_max`) | step | 1.899 V | 1.742 V | 1.745 V | 2.065 V | 1.6 V |
| worst Vdb or Vsb (`stress_junction_max`) | test | 1.903 V | 1.743 V | 1.747 V | 2.067 V | 1.6 V |
| worst Vgb (`stress_vgb_max`) | step | 1.899 V | 1.742 V | 1.745 V | 2.065 V | |
| worst Vgb (`stress_vgb_max`) | test | 1.903 V | 1.743 V | 1.747 V | 2.067 V | |

Both junction rows are unmet at every corner. The worst junction is the drain of the cascode M8 of
each bootstrap, an n+ diffusion on the boosted gate whose bulk is the substrate, so it sees the
input plus the boost. The channel row of the test sequence is unmet at ff_cold, where the stack node
of the latch's output NOR gates is kicked 0.22 V above the supply and a PMOS of that gate sees
1.543 V from drain to source. The other devices stay within 1.46 V.

The worst Vgb belongs to M1, M2 and M12 of the bootstraps, whose gates sit on the boosted node. A
bootstrapped gate exceeds 1.6 V to the bulk only while the switch conducts, with its channel
inverted, so the oxide then carries the gate-source and gate-drain voltage (at most 1.37 V at
ff_cold), not the gate-bulk voltage.

Every terminal on a node that rises more than 0.1 V above the supply is listed by the benches in
`stress.txt` of their run folder. In each of the four bootstraps these are the gate and the top
plate of the boost capacitor.

| Node | Peak, step, ff_cold | Terminals |
|---|---|---|
| `gate` | 2.051 to 2.065 V | M1, M2, M4 and M12 gates, M5 drain (p+ in the n-well on `top`), M8 drain (n+ in the substrate) |
| `top` | 2.057 to 2.076 V | M4 and M5 sources and their n-well, C1 top plate |

In the test sequence the latch's StrongARM outputs (`outp`, `outn`, 1.461 V at ff_cold) and the stack
nodes of its two NOR gates (1.543 V) also rise above the supply for a moment. Their terminals are the
drains of M6 to M11 and the gates of M6 to M9 and of the inverters on `outp`/`outn`, and the inner
PMOS drain and source of each NOR gate.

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

The `testmode` figures at each corner, from the sign-off run named under Characteristics, with the
held differential output (`held1_mv` to `held4_mv`) of the four readings in the order of the table
above:

<!-- begin testmode: written by doc/tables.py from a sign-off run -->
| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `pass_word` | 3 | 3 | 3 | 3 |
| `held1_mv` | 397.7 | 397.3 | 398.5 | 397.9 |
| `held2_mv` | 397.7 | 397.3 | 398.5 | 397.9 |
| `held3_mv` | -397.8 | -397.3 | -398.8 | -398.1 |
| `held4_mv` | -398.0 | -397.5 | -398.9 | -398.2 |
| `cm_offset1_mv` | -0.3111 | -0.4972 | -0.7578 | -0.2233 |
| `cm_offset4_mv` | -0.1214 | -0.2341 | -0.4271 | -0.08595 |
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
| `agree_mv` | 0.3892 | 0.3395 | 0.2981 | 0.6006 |
| `sfdr_db` | 91.82 | 81.98 | 94.38 | 95.44 |
| `gain_db` | 50.55 | 48.20 | 53.49 | 52.46 |
| `gbw_mhz` | 216.2 | 170.5 | 223.5 | 267.4 |
| `slew_vus` | 315.0 | 246.9 | 344.5 | 384.8 |
| `acm` | 0.000918 | 0.0007411 | 0.00083 | 0.001229 |
| `beta` | 0.7813 | 0.8006 | 0.7953 | 0.7591 |
| `leak_ns` | 491.7 | 600.6 | 590.1 | 396.2 |
| `offset_mv` | -0.06916 | -0.05738 | -0.05273 | -0.0961 |
| `cubic` | 0.0004632 | 0.001504 | 0.0003619 | 0.0003022 |
| `pass_scale_min` | 0.905 | 0.906 | 0.904 | 0.905 |
| `pass_scale_max` | 1.105 | 1.107 | 1.104 | 1.105 |
| `pass_offset_min_mv` | -37.50 | -37.00 | -38.00 | -38.00 |
| `pass_offset_max_mv` | 37.50 | 37.00 | 38.00 | 38.00 |
<!-- end model -->

The SFDR of the model lies within 2 dB of the 128-point `sfdr` bench on the transistors at tt,
ss_hot and ff_cold, and 4 dB above it at ss_cold (94.4 against 90.2 dB). The model also showed where the circuit was wrong: before the trim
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
area at 70% row utilisation. The fitted factors are 5.68 for devices and 2.97 for capacitors, so an
undrawn block is estimated as loosely as the drawn ota and cmfb are packed. Wiring between the blocks
and the pin ring are not in the total. The table is from `make area` of commit d5d658d.

| Cell | Instances | Area each (um²) | Source |
|---|---|---|---|
| `ota` | 1 | 16125 | drawn |
| `cmfb` | 1 | 1204 | drawn |
| `bias` | 1 | 6605 | estimated |
| `sampler` | 1 | 4779 | estimated |
| `latch` | 1 | 4673 | estimated |
| `bootstrap` | 4 | 930 | estimated |
| `clkgen` | 1 | 417 | estimated |
| blocks of the macro | | 37525 | |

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
