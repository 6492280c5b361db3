* ota open-loop ac, booster and cmfb in place, 1 pF per output
.include open_loop.spice

.control
set num_threads=1
op
print v(outp) v(outn) v(vcmc) v(vcmi)
ac dec 20 1 10g
let ad = v(outp) - v(outn)
meas ac gain_db find vdb(ad) at=1
meas ac ugf when vdb(ad)=0
let ph = 180/pi*cph(ad)
meas ac phase_ugf find ph when vdb(ad)=0
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
