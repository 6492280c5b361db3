* testmode: the sequencer in d_cosim reads both full-scale steps through the latch, and the device stress, whole circuit
.include whole_circuit.spice

* supply ramped from zero
vdd vdd 0 pwl(0 0 50n {vdd})

* 20 MHz clock through 50 ohm, 100 ps edges, low samples and high holds
vclk clks 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clks clk 50

* cmfb preset until the supply is up
vcontrol control 0 pwl(0 1 60n 1 60.1n 0)

* reset released and start raised after sixteen warm-up periods, so the sequence starts at 825 ns
vrst rsts 0 pwl(0 0 762.5n 0 762.6n {vdd})
rrst rsts rst_n 1k
vstart starts 0 pwl(0 0 787.5n 0 787.6n {vdd})
rstart starts start 1k

* sequencer
asense [clk rst_n start cmp] [dclk drst dstart dcmp] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the outputs move 12.5 ns after the rising edge, in the middle of the hold, because an input
* select that moved at that edge would change the input while the sample is taken
asequencer [dclk drst dstart dcmp] [dten dnegative dthnegative dthupper dsout dframe ddone] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/sequencer.so" delay=12.5n

* test enable through 1k
aten [dten] [tens] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rten tens ten 1k

* selects and the pass word as 0 and 1 V
alevel [dnegative dthnegative dthupper dsout dframe ddone] [negative th_negative th_upper sout frame done] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* full scale, +0.4 V or -0.4 V
evd vd 0 vol='0.4 - 0.8*v(negative)'

* the threshold centre tracks the output common mode in the last 5 ns of each hold, where it has
* settled, and keeps it for the rest of the period. An average over whole periods sits 11 to 14 mV
* under the held level, and the latch trip point moves by about twice the difference.
vtrack track 0 pulse(0 1 45n 100p 100p 4.6n 50n)
ecm cms 0 vol='(v(outp) + v(outn))/2'
strack cms cmtrack track 0 window
.model window sw vt=0.5 vh=0 ron=1 roff=1e12
rcentre cmtrack centre 2k
ccentre centre 0 2p

* thresholds of 0.36 and 0.44 V about the centre, through 1k
ethreshold threshold 0 vol='(1 - 2*v(th_negative))*(0.36 + 0.08*v(th_upper))'
ethp thps 0 vol='v(centre) + v(threshold)/2'
ethn thns 0 vol='v(centre) - v(threshold)/2'
rthp thps thp 1k
rthn thns thn 1k

.control
echo $ROOT > stress_root.txt
.endc
.include stress_plan.spice

.control
set num_threads=1
save outp outn thp thn sout frame done
tran 100p 1250n 0 200p
let vdiff = v(outp) - v(outn)
let vth = v(thp) - v(thn)
let cm_offset = (v(thp) + v(thn))/2 - (v(outp) + v(outn))/2

* word framing
meas tran frame_rise when v(frame)=0.5 rise=1
meas tran frame_fall when v(frame)=0.5 fall=1
meas tran done_rise when v(done)=0.5 rise=1
let frame_cycles = (frame_fall - frame_rise)/50n
let done_lag = done_rise - frame_fall

* the msb goes out at the rising edge after the last reading, which ended at the falling edge
* 25 ns before it, and the readings before it end 50 ns apart
let word_edge = 25n + 50n*floor((frame_rise - 25n)/50n)
let compare = word_edge - 175n
let at_held = compare - 3n
let at_threshold = compare - 100p
meas tran held1 find vdiff at=$&at_held
meas tran threshold1 find vth at=$&at_threshold
meas tran cm_offset1 find cm_offset at=$&at_threshold
let compare = word_edge - 125n
let at_held = compare - 3n
let at_threshold = compare - 100p
meas tran held2 find vdiff at=$&at_held
meas tran threshold2 find vth at=$&at_threshold
meas tran cm_offset2 find cm_offset at=$&at_threshold
let compare = word_edge - 75n
let at_held = compare - 3n
let at_threshold = compare - 100p
meas tran held3 find vdiff at=$&at_held
meas tran threshold3 find vth at=$&at_threshold
meas tran cm_offset3 find cm_offset at=$&at_threshold
let compare = word_edge - 25n
let at_held = compare - 3n
let at_threshold = compare - 100p
meas tran held4 find vdiff at=$&at_held
meas tran threshold4 find vth at=$&at_threshold
meas tran cm_offset4 find cm_offset at=$&at_threshold
let held1_mv = 1000*held1
let held2_mv = 1000*held2
let held3_mv = 1000*held3
let held4_mv = 1000*held4
let threshold1_mv = 1000*threshold1
let threshold2_mv = 1000*threshold2
let threshold3_mv = 1000*threshold3
let threshold4_mv = 1000*threshold4
let cm_offset1_mv = 1000*cm_offset1
let cm_offset2_mv = 1000*cm_offset2
let cm_offset3_mv = 1000*cm_offset3
let cm_offset4_mv = 1000*cm_offset4
echo "held1_mv = $&held1_mv"
echo "threshold1_mv = $&threshold1_mv"
echo "cm_offset1_mv = $&cm_offset1_mv"
echo "held2_mv = $&held2_mv"
echo "threshold2_mv = $&threshold2_mv"
echo "cm_offset2_mv = $&cm_offset2_mv"
echo "held3_mv = $&held3_mv"
echo "threshold3_mv = $&threshold3_mv"
echo "cm_offset3_mv = $&cm_offset3_mv"
echo "held4_mv = $&held4_mv"
echo "threshold4_mv = $&threshold4_mv"
echo "cm_offset4_mv = $&cm_offset4_mv"

* pass word, msb then lsb in the middle of each frame cycle
let at_msb = frame_rise + 25n
let at_lsb = frame_rise + 75n
meas tran msb find v(sout) at=$&at_msb
meas tran lsb find v(sout) at=$&at_lsb
if (abs(frame_cycles - 2) lt 0.1) and (abs(done_lag) lt 1n)
  let pass_word = 2*(msb gt 0.5) + (lsb gt 0.5)
  echo "pass_word = $&pass_word"
else
  echo "no pass word: frame lasted $&frame_cycles cycles and done rose $&done_lag s after it fell"
end
.endc
.include stress_peaks.spice
.end
