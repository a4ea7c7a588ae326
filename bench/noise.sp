* Output noise of the channel in the high range against one photoelectron
.include bench/board.spice
.param ithreshold=23.5u
.param tphoton=150n

* Reset is asserted and the range pin driven through the operating point, so
* the arm latch starts clear. bench/nodeset.spice starts tpulse low.
Vrange range 0 {vdd}
Vreset reset_drive 0 pulse({vdd} 0 100n 1n 1n 1 2)

xfire cathode anode sipm_fire n=1 tphoton={tphoton}
xquiet cathode anode sipm_quiet n=399
Iac 0 anode dc 0 ac 1

.control
noise v(vout) Iac dec 20 10k 10g
setplot noise1
write noise_spectrum.raw onoise_spectrum
save v(vout)
tran 50p 200n
write noise_spe.raw v(vout)
.endc
.end
