* Held peak for one to eight photoelectrons in the low range
.include bench/board.spice
.param ithreshold=3u
.param tfirst=150n tslot=450n tread=300n events=8

* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 0

* Reset is released 50 ns before each photon and set again 10 ns after the read.
Vreset reset_drive 0 pulse({vdd} 0 {tfirst - 50n} 1n 1n {tread + 59n} {tslot})

* EVENTS
* Each count fires a branch of its own, one slot apart. A branch that
* fired earlier has recharged to within 0.5% by the next photon.
xpe1 cathode anode sipm_fire n=1 tphoton={tfirst}
xpe2 cathode anode sipm_fire n=2 tphoton={tfirst + tslot}
xpe3 cathode anode sipm_fire n=3 tphoton={tfirst + 2*tslot}
xpe4 cathode anode sipm_fire n=4 tphoton={tfirst + 3*tslot}
xpe5 cathode anode sipm_fire n=5 tphoton={tfirst + 4*tslot}
xpe6 cathode anode sipm_fire n=6 tphoton={tfirst + 5*tslot}
xpe7 cathode anode sipm_fire n=7 tphoton={tfirst + 6*tslot}
xpe8 cathode anode sipm_fire n=8 tphoton={tfirst + 7*tslot}
xquiet cathode anode sipm_quiet n=364

.control
save v(vout) v(vhold) v(tpulse)
tran 100p 3620n
write linearity.raw v(vout) v(vhold) v(tpulse)
.endc
.end
