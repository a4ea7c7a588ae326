* Amplifier in its closed loop with and without the bench SiPM, for the model fit
.include header.spice
.include cells.spice
.include bench/sipm.spice
.include bench/fixture.spice
.include bench/nodeset.spice
.param ithreshold=23.5u

* SUPPLY, BIAS AND RANGE
Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins ithreshold={ithreshold}
Vrange range 0 {vdd}
Rrange range range_high 500
Vreset reset_drive 0 {vdd}
Rreset reset_drive reset 500
xbias vdd 0 ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str bias_mirror

* AMPLIFIER AND CHANNEL LOAD
* Vload carries the load's current and Vsipm the SiPM's, for their
* admittances.
xamp vdd 0 anode vref range_high vout vout vbn_tia vbp_tia cfa_tia
Vload vout load 0
xcomparator vdd 0 load vref_thr threshold tpulse vbn_cmp vbp_cmp vbn_tia vbp_tia le_comparator
xstretcher vdd 0 load tpulse reset hold hold vbn_str vbp_str peak_stretcher
xfollower vdd 0 hold vhold vbn_str vbp_str adc_follower
xloads load vhold tpulse loads
Iin 0 anode dc 0 ac 1

* SIPM, SWITCHED OUT BY ITS SERIES RESISTOR
Vcathode cathode_supply 0 32.35
Rcathode cathode_supply cathode 100
Ccathode cathode 0 1n
xsipm cathode sipm_anode sipm_quiet n=400
Rsipm sipm_anode sipm_sense 1m
Vsipm sipm_sense anode 0
xprotect anode anode_protection

.control
save v(vout) v(anode) v(vref) i(Vload) i(Vsipm)
op
echo "op_high_vout = $&v(vout)"
echo "op_high_anode = $&v(anode)"
echo "op_high_vref = $&v(vref)"
ac dec 20 100k 3g
write closed_high_sipm.raw v(vout) v(anode) i(Vload) i(Vsipm)
alter Rsipm 1e12
ac dec 20 100k 3g
write closed_high_bare.raw v(vout) v(anode)
alter Vrange dc=0
op
echo "op_low_vout = $&v(vout)"
echo "op_low_anode = $&v(anode)"
echo "op_low_vref = $&v(vref)"
ac dec 20 100k 3g
write closed_low_bare.raw v(vout) v(anode)
alter Rsipm 1m
ac dec 20 100k 3g
write closed_low_sipm.raw v(vout) v(anode)
.endc
.end
