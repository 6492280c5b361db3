* loop_ac: hold loop broken at the ota outputs with Tian's probe, differential and common mode
.include hold_loop.spice

.control
set num_threads=1
ac dec 40 1k 10g
let vx1 = (v(xp) - v(xn))/2
let ip1 = (i(vip) - i(vin))/2
alter vip ac = 0
alter vin ac = 0
alter iip ac = 1
alter iin ac = -1
ac dec 40 1k 10g
let vx2 = (v(xp) - v(xn))/2
let ip2 = (i(vip) - i(vin))/2
let loop = -1/(1 - 1/(2*(ac1.ip1*vx2 - ac1.vx1*ip2) + ac1.vx1 + ip2))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dm_low find loop_db at=1k
meas ac dm_cross when loop_db=0 cross=last
meas ac dm_phase find loop_phase when loop_db=0 cross=last
let pm_deg = 180 + dm_phase
echo "pm_deg = $&pm_deg"
let crossover_mhz = dm_cross/1e6
echo "crossover_mhz = $&crossover_mhz"

alter iip ac = 0
alter iin ac = 0
alter vip ac = 1
alter vin ac = 1
ac dec 40 1k 10g
let vx3 = (v(xp) + v(xn))/2
let ip3 = (i(vip) + i(vin))/2
alter vip ac = 0
alter vin ac = 0
alter iip ac = 1
alter iin ac = 1
ac dec 40 1k 10g
let vx4 = (v(xp) + v(xn))/2
let ip4 = (i(vip) + i(vin))/2
let cmloop = -1/(1 - 1/(2*(ac3.ip3*vx4 - ac3.vx3*ip4) + ac3.vx3 + ip4))
let cm_db = db(cmloop)
let cm_phase = 180/pi*cph(cmloop)
meas ac cm_low find cm_db at=1k
meas ac cm_cross when cm_db=0 cross=last
meas ac cm_phase_x find cm_phase when cm_db=0 cross=last
let cm_pm_deg = 180 + cm_phase_x
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
