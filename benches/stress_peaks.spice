* device stress, second part: the peak of every terminal pair over the transient, which the
* post script turns into the worst voltages of each device
.control
set stress_pairs = ( `xargs -a stress_root.txt --replace=root python3 root/measure/stress.py pairs --plan stress_plan.json` )
let stress_peaks = vector($#stress_pairs)
let stress_index = 0
foreach stress_pair $stress_pairs
  let stress_peaks[stress_index] = vecmax(abs($stress_pair))
  let stress_index = stress_index + 1
end
echo $&stress_peaks > stress_peaks.txt
.endc
