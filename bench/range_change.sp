* Range change in both directions, each followed by a reset and one photoelectron
.include bench/board.spice
.param ithreshold=3u highfirst=1
.param trelease=100n trange=500n trearm=1100n twidth=50n tphoton=1500n twindow=30n

* SEQUENCE
* The first run goes from the high to the low range at the low-range
* threshold, the second from low to high at the high-range threshold.
* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 pwl(0 {highfirst * vdd} {trange} {highfirst * vdd} {trange + 1n} {(1 - highfirst) * vdd})
Vreset reset_drive 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0
+ {trearm} 0 {trearm + 1n} {vdd} {trearm + twidth} {vdd} {trearm + twidth + 1n} 0)

xfire cathode anode sipm_fire n=1 tphoton={tphoton}
xquiet cathode anode sipm_quiet n=399

* Steps up to 1 ns. Edge counts are the same as with 100 ps, the held ratios
* agree within 0.5% and the excursions within 2% (tt), at a third of the run time.
.control
save v(vout) v(vhold) v(tpulse)
tran 1n 1850n
write range_to_low.raw v(vout) v(vhold) v(tpulse)
alterparam highfirst=0
alterparam ithreshold=23.5u
reset
tran 1n 1850n
write range_to_high.raw v(vout) v(vhold) v(tpulse)
.endc
.end
