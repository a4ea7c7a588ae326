* Idle supply power of the channel in each range
.include bench/board.spice
.param ithreshold=23.5u
.param thigh0=400n thigh1=500n tlow0=900n tlow1=1000n

* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 700n 0 701n {vdd} 750n {vdd} 751n 0)

xquiet cathode anode sipm_quiet n=400

.control
save i(Vsupply)
tran 1n 1000n
write power.raw i(Vsupply)
.endc
.end
