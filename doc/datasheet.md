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
level is a 0.4 V step on each side within 20 ns.

The output common mode is set by a switched-capacitor CMFB to `vocm`. The booster senses the input
common mode of the OTA through R3/R4 and cancels its current in the first stage, so the tail-less
pair rejects it. The residue from mismatch is nulled once by the trim code, which a search over the
128 codes finds for each part (`measure/trim.py`). The nominal code is 64.

The supply may ramp from zero with the clock running. The bias and the output common mode settle
within the start-up time given below.

## Characteristics

<!-- figures: the run that wrote these tables -->

<!-- begin rows: written by doc/tables.py from a sign-off run -->
<!-- end rows -->

### Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of
the held output is an estimate. The `noise` bench runs `.noise` on the OTA in its hold
configuration (Cs across the OTA, the output switches on, the CMFB caps and the latch as loads) and
integrates the differential output noise from 1 MHz to 10 GHz (`hold_uv`). Below 1 MHz the static
run opens the loop through R3/R4, with a time constant of about 90 us that a 25 ns hold never sees,
so flicker noise below 1 MHz is left out. The sampled charge adds 2kT/Cs with Cs = 1 pF (`ktc_uv`),
and the two add in power (`total_uv`). All figures are rms and differential.

<!-- begin noise: written by doc/tables.py from a sign-off run -->
<!-- end noise -->

### Offset and CMRR over mismatch

The offset is not trimmed. Over 30 fixed-seed mismatch samples at tt on the schematic netlists, with
the trim at code 64, the held differential offset has a mean of 3.90 mV and a sigma of 5.10 mV, and
its worst sample is 14.13 mV (sample 21). The run and its method are in `doc/mismatch.md`.

The CMRR row is the worst of 30 samples after the trim search. The untrimmed CMRR of the same
samples, at code 64, is plotted beside it.

![CMRR over the mismatch samples](cmrr_samples.png)

### Step response

![step response](step_response.png)

## Test mode

<!-- test mode -->

## Model

<!-- model -->

## Area

<!-- area -->

## Conditions

Every bench drives the inputs through 50 Ohm per side and the clock through 50 Ohm, with 100 ps
edges, loads each output with 1 pF and feeds `ibias` from a PMOS mirror, so the pin sees a real
compliance. The whole-circuit benches ramp the supply from zero in 50 ns and read the held output
22 ns after each rising edge of `clk`. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with the kit's resistors and capacitors at
their wcs corner on the slow corners and bcs on the fast one.
