* Drawn amplifier alone, transimpedance with the full SiPM at the anode
.include bench/sipm.spice
.include bench/fixture.spice
.include cells/bias_mirror.spice
.include cells/le_comparator.spice
.include cells/peak_stretcher.spice
.param ithreshold=23.5u
.param fref=100k

* SUPPLY, BIAS AND RANGE
Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins ithreshold={ithreshold}
Vrange range 0 {vdd}
Rrange range range_high 500
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset 500
xbias vdd 0 ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str bias_mirror

* SIPM
Vcathode cathode_supply 0 32.35
Rcathode cathode_supply cathode 100
Ccathode cathode 0 1n
xsipm cathode anode sipm_quiet n=400
xprotect anode anode_protection
Iac 0 anode dc 0 ac 1

* AMPLIFIER AND ITS LOAD
* Wired as in sipm_channel without the ADC follower: fb joins vout, and the
* comparator, the stretcher and the probe load vout.
xdut vdd 0 anode vref range_high vout vout vbn_tia vbp_tia cfa_tia
xcomparator vdd 0 vout vref_thr threshold tpulse vbn_cmp vbp_cmp vbn_tia vbp_tia le_comparator
xstretcher vdd 0 vout tpulse reset hold hold vbn_str vbp_str peak_stretcher
Cprobe vout 0 50f
Clogic tpulse 0 50f
.nodeset v(tpulse)=0 v(vout)=1.35 v(anode)=1.35

.control
save v(vout)
ac dec 40 10k 3g
write amplifier_ac_high.raw v(vout)
alter Vrange dc=0
ac dec 40 10k 3g
write amplifier_ac_low.raw v(vout)
.endc
.end
