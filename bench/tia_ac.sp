* Transimpedance of the channel with the full SiPM at the anode
.include bench/sipm.spice
.include bench/fixture.spice
.include cells/sipm_channel.spice
.include bench/nodeset.spice
.param fref=100k

Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins
xloads vout vhold tpulse loads
Vrange range 0 {vdd}
Rrange range range_high 500
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset 500

Vcathode cathode 0 32.35
xprotect anode anode_protection
xsipm cathode anode sipm_quiet n=400
Iac 0 anode dc 0 ac 1

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel

.control
save v(vout)
ac dec 40 10k 3g
write tia_ac_high.raw v(vout)
alter Vrange dc=0
ac dec 40 10k 3g
write tia_ac_low.raw v(vout)
.endc
.end
