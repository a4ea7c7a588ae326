* One photoelectron in the low range at a half-photoelectron threshold
.include bench/board.spice
.param ithreshold=3u
.param tphoton=300n twindow=30n tdark=100n

* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 0
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)

xfire cathode anode sipm_fire n=1 tphoton={tphoton}
xquiet cathode anode sipm_quiet n=399

.control
save v(vout) v(vhold) v(tpulse)
tran 100p 600n
write single_low.raw v(vout) v(vhold) v(tpulse)
.endc
.end
