* Output noise of the channel in the high range against one photoelectron
.include bench/sipm.spice
.include bench/fixture.spice
.include cells/sipm_channel.spice
.include bench/nodeset.spice
.param tphoton=150n

Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins
xloads vout vhold tpulse loads
Vrange range 0 {vdd}
Rrange range range_high 500
Vreset reset_drive 0 pulse({vdd} 0 100n 1n 1n 1 2)
Rreset reset_drive reset 500

Vcathode cathode 0 32.35
xprotect anode anode_protection
xfire cathode anode sipm_fire n=1 tphoton={tphoton}
xquiet cathode anode sipm_quiet n=399
Iac 0 anode dc 0 ac 1

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel

.control
noise v(vout) Iac dec 20 10k 10g
setplot noise1
write noise_spectrum.raw onoise_spectrum
save v(vout)
tran 50p 200n
write noise_spe.raw v(vout)
.endc
.end
