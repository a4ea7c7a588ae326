* Threshold depth against threshold current, and the current at which tpulse trips
.include bench/board.spice
.param ithreshold=23.5u

* Reset is held, so only the comparator decides tpulse. The sweep runs from
* a deep threshold towards and past zero, so the comparator leaves its idle
* state once, at the current where the static threshold meets idle vout.
Vrange range 0 {vdd}
Vreset reset_drive 0 {vdd}

xquiet cathode anode sipm_quiet n=400

* Each sweep makes a new plot, so its figures are printed before the next.
.control
save v(vout) v(threshold) v(tpulse) v(vdd)
dc i.xpins.ithreshold 50u -50u -0.5u
write datasheet_threshold_high.raw v(vout) v(threshold) v(tpulse)
let depth_high = v(vout) - v(threshold)
meas dc depth_0_high find depth_high at=0
meas dc depth_20_high find depth_high at=20u
meas dc trip_high_a when v(tpulse)=1.5 cross=1
let depth_per_ua_high_mv = (depth_20_high - depth_0_high) / 20 * 1000
let trip_high_ua = trip_high_a * 1e6
print depth_per_ua_high_mv trip_high_ua

alter Vrange dc=0
dc i.xpins.ithreshold 50u -50u -0.5u
write datasheet_threshold_low.raw v(vout) v(threshold) v(tpulse)
let depth_low = v(vout) - v(threshold)
meas dc depth_0_low find depth_low at=0
meas dc depth_20_low find depth_low at=20u
meas dc trip_low_a when v(tpulse)=1.5 cross=1
let depth_per_ua_low_mv = (depth_20_low - depth_0_low) / 20 * 1000
let trip_low_ua = trip_low_a * 1e6

print depth_per_ua_low_mv trip_low_ua
.endc
.end
