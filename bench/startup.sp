* Start-up of the channel from a supply ramp, then a range change and one photoelectron
.include bench/board_parts.spice
.include cells/sipm_channel.spice
.param ithreshold=3u
.param tramp=1u trelease=2u trange=8.5u trearm=8.7u twidth=50n tphoton=16u twindow=30n

* SUPPLY AND PINS
* The operating point is taken with the supply at 0 V, so every bistable
* part powers up from one defined state. Range and reset come from logic
* on the same supply, so reset stays asserted through the ramp.
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Vrange range 0 pwl(0 0 {tramp} {vdd} {trange} {vdd} {trange + 1n} 0)
Vreset reset_drive 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 1n} 0
+ {trearm} 0 {trearm + 1n} {vdd} {trearm + twidth} {vdd} {trearm + twidth + 1n} 0)

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel

* SIPM
* One low-range photoelectron at the low-range threshold after the second window.
xfire cathode anode sipm_fire n=1 tphoton={tphoton}
xquiet cathode anode sipm_quiet n=399

.control
save v(vout) v(vhold) v(tpulse) v(xdut.vref)
tran 2n 16.4u
write startup.raw v(vout) v(vhold) v(tpulse) v(xdut.vref)
.endc
.end
