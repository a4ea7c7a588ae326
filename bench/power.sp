* Idle supply power of the channel in each range
.include bench/sipm.spice
.include bench/fixture.spice
.include cells/sipm_channel.spice
.include bench/nodeset.spice
.param thigh0=400n thigh1=500n tlow0=900n tlow1=1000n

Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins ithreshold=23.5u
xloads vout vhold tpulse loads
Vrange range 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Rrange range range_high 500
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 700n 0 701n {vdd} 750n {vdd} 751n 0)
Rreset reset_drive reset 500

Vcathode cathode 0 32.35
xprotect anode anode_protection
xquiet cathode anode sipm_quiet n=400

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel

.control
save i(Vsupply)
tran 1n 1000n
write power.raw i(Vsupply)
.endc
.end
