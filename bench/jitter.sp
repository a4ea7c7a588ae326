* Timing jitter of the channel at a half-photoelectron threshold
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

* PREAMP AT BALANCE
* A second comparator with its own bias, whose input the control section
* sets to its own threshold level before the noise run.
xbias vdd 0 ibias_balance vref vref_thr vbn_tia vbp_tia vbn vbp vbn_str vbp_str bias_mirror
xpins_balance ibias_balance threshold_balance bias_pins ithreshold={ithreshold}
Vbalance balance 0 dc 1.35 ac 1
Rbalance balance vin_balance 30
xbalance vdd 0 vin_balance vref_thr threshold_balance tpulse_balance vbn vbp vbn_tia vbp_tia le_comparator
Cbalance tpulse_balance 0 60f
.nodeset v(tpulse_balance)=0

.control
noise v(vout) Iac dec 20 10k 10g
setplot noise1
write jitter_vout_noise.raw onoise_spectrum
op
let level = v(threshold_balance)
alter Vbalance dc = level
noise v(xbalance.prep, xbalance.pren) Vbalance dec 20 10k 10g
setplot noise3
write jitter_preamp_noise.raw onoise_spectrum inoise_spectrum
save v(vout)
tran 50p 200n
write jitter_spe.raw v(vout)
.endc
.end
