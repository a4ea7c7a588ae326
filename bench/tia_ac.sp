* Transimpedance of the channel with the full SiPM at the anode
.include bench/board.spice
.param ithreshold=23.5u
.param fref=100k

* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 {vdd}
Vreset reset_drive 0 {vdd}

xsipm cathode anode sipm_quiet n=400
Iac 0 anode dc 0 ac 1

.control
save v(vout)
ac dec 40 10k 3g
write tia_ac_high.raw v(vout)
alter Vrange dc=0
ac dec 40 10k 3g
write tia_ac_low.raw v(vout)
.endc
.end
