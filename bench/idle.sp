* Idle levels of vout and the anode, low range, reset held
.include bench/board.spice
.param ithreshold=3u

Vrange range 0 0
Vreset reset_drive 0 {vdd}
xquiet cathode anode sipm_quiet n=400

.control
save v(vout) v(anode)
tran 1n 400n
meas tran vout_idle_v avg v(vout) from=300n to=400n
meas tran anode_idle_v avg v(anode) from=300n to=400n
.endc
.end
