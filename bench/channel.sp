* Whole channel from the bench SiPM through reset and a range change
.include bench/board.spice
.param ithreshold=23.5u
.param tphoton1=300n tphoton2=1300n trange=800n trearm=1000n twindow=30n tdark=100n
.param treadreset=750n

* SEQUENCE
* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 pwl(0 {vdd} {trange} {vdd} {trange + 1n} 0)
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 600n 0 601n {vdd} 650n {vdd} 651n 0
+ {trearm} 0 {trearm + 1n} {vdd} 1050n {vdd} 1051n 0)

xone cathode anode sipm_fire n=1 tphoton={tphoton1}
xeight cathode anode sipm_fire n=8 tphoton={tphoton2}
xquiet cathode anode sipm_quiet n=391

.control
save v(vout) v(vhold) v(tpulse)
tran 100p 1600n
write channel.raw v(vout) v(vhold) v(tpulse)
.endc
.end
