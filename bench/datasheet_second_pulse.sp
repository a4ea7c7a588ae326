* Held value when a second photon arrives within the hold time, high range
.include bench/board.spice
.param ithreshold=23.5u

* SEQUENCE
* Pairs 100 ns apart in both orders with no reset between the two photons,
* then each count alone for reference. Reset clears the hold before each group.
Vrange range 0 {vdd}
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0
+ 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0
+ 1900n 0 1901n {vdd} 1950n {vdd} 1951n 0
+ 2700n 0 2701n {vdd} 2750n {vdd} 2751n 0)

xhigh_1a cathode anode sipm_fire n=1 tphoton=400n
xhigh_3a cathode anode sipm_fire n=3 tphoton=500n
xhigh_3b cathode anode sipm_fire n=3 tphoton=1300n
xhigh_1b cathode anode sipm_fire n=1 tphoton=1400n
xhigh_3c cathode anode sipm_fire n=3 tphoton=2200n
xhigh_1c cathode anode sipm_fire n=1 tphoton=3000n
xquiet cathode anode sipm_quiet n=388

* Steps up to 1 ns, as in the hold timing bench.
.control
save v(vhold) v(vout) v(tpulse)
tran 1n 3500n
write datasheet_second_pulse.raw v(vhold) v(vout) v(tpulse)

meas tran idle_pair_small_first find v(vhold) at=390n
meas tran after_first_small find v(vhold) at=490n
meas tran held_pair_small_first find v(vhold) at=900n
meas tran idle_pair_large_first find v(vhold) at=1290n
meas tran after_first_large find v(vhold) at=1390n
meas tran held_pair_large_first find v(vhold) at=1800n
meas tran idle_three find v(vhold) at=2190n
meas tran held_three find v(vhold) at=2600n
meas tran idle_one find v(vhold) at=2990n
meas tran held_one find v(vhold) at=3400n

let one_then_three_first_mv = (idle_pair_small_first - after_first_small) * 1000
let one_then_three_mv = (idle_pair_small_first - held_pair_small_first) * 1000
let three_then_one_first_mv = (idle_pair_large_first - after_first_large) * 1000
let three_then_one_mv = (idle_pair_large_first - held_pair_large_first) * 1000
let three_alone_mv = (idle_three - held_three) * 1000
let one_alone_mv = (idle_one - held_one) * 1000
print one_then_three_first_mv one_then_three_mv three_then_one_first_mv three_then_one_mv
print three_alone_mv one_alone_mv
.endc
.end
