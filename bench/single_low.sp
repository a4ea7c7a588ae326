* One photoelectron in the low range at a half-photoelectron threshold
.include bench/sipm.spice
.include bench/fixture.spice
.include cells/sipm_channel.spice
.include bench/nodeset.spice
.param tphoton=300n twindow=30n tdark=100n

Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins ithreshold=3u
xloads vout vhold tpulse loads
Vrange range 0 0
Rrange range range_high 500
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rreset reset_drive reset 500

Vcathode cathode 0 32.35
xprotect anode anode_protection
xfire cathode anode sipm_fire n=1 tphoton={tphoton}
xquiet cathode anode sipm_quiet n=399

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel

.control
save v(vout) v(vhold) v(tpulse)
tran 100p 600n
write single_low.raw v(vout) v(vhold) v(tpulse)
.endc
.end
