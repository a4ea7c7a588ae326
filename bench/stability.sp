* Loop gain of the amplifier and of the stretcher by double injection, full SiPM at the anode
.include bench/board_parts.spice
.include bench/nodeset.spice
.param ithreshold=23.5u high=1 armed=0
.param cfa_voltage=1 cfa_current=0 stretch_voltage=0 stretch_current=0

Vsupply supply 0 {vdd}
Vrange range 0 {high * vdd}
Vreset reset_drive 0 {(1 - armed) * vdd}

* CHANNEL
* sipm_channel with each loop opened between a port pair: vout and fb of
* the amplifier, hold and sense of the stretcher. Everything else is wired
* as there, so node names match the other benches.
.subckt sipm_channel_open vdd vss anode ibias range_high threshold reset vout fb hold sense vhold tpulse
xbias vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str bias_mirror
xtia vdd vss anode vref range_high vout fb vbn_tia vbp_tia cfa_tia
xcomparator vdd vss vout vref_thr threshold tpulse vbn_cmp vbp_cmp vbn_tia vbp_tia le_comparator
xstretcher vdd vss vout tpulse reset hold sense vbn_str vbp_str peak_stretcher
xfollower vdd vss hold vhold vbn_str vbp_str adc_follower
.ends

xdut vdd 0 anode ibias range_high threshold reset vout fb hold sense vhold tpulse sipm_channel_open
xsipm cathode anode sipm_quiet n=400

* INJECTION
* A voltage source in series from the driving node to the loaded one, and
* a current into the driving node. Each run has one of the four at 1.
Vcfa fb vout dc 0 ac {cfa_voltage}
Icfa 0 vout dc 0 ac {cfa_current}
Vstretch sense hold dc 0 ac {stretch_voltage}
Istretch 0 hold dc 0 ac {stretch_current}

* ARM LATCH
* With reset released the latch is bistable at DC, and the operating point
* lands on either state whatever the nodeset. A 0 V source holds it clear.
* The post checks that the source carries no current, so the latch is in a
* state that it holds by itself.
Vclear xdut.xstretcher.latched 0 0

.control
* Every run starts from a fresh circuit, because an operating point that
* started from the last run's solution wandered into the transient fallback.

* AMPLIFIER LOOP, HIGH RANGE
ac dec 40 10k 10g
write stability_high_v.raw v(vout) v(fb)
alterparam cfa_voltage=0
alterparam cfa_current=1
reset
ac dec 40 10k 10g
write stability_high_i.raw i(vcfa)

* AMPLIFIER LOOP, LOW RANGE
alterparam high=0
reset
ac dec 40 10k 10g
write stability_low_i.raw i(vcfa)
alterparam cfa_voltage=1
alterparam cfa_current=0
reset
ac dec 40 10k 10g
write stability_low_v.raw v(vout) v(fb)

* STRETCHER LOOP, TRACKING DURING RESET
alterparam high=1
alterparam cfa_voltage=0
alterparam stretch_voltage=1
reset
op
write stability_track_op.raw i(vclear) v(xdut.xstretcher.unlatched) v(tpulse) v(reset)
ac dec 40 10k 10g
write stability_track_v.raw v(hold) v(sense)
alterparam stretch_voltage=0
alterparam stretch_current=1
reset
ac dec 40 10k 10g
write stability_track_i.raw i(vstretch)

* STRETCHER LOOP, ARMED
alterparam armed=1
reset
op
write stability_armed_op.raw i(vclear) v(xdut.xstretcher.unlatched) v(tpulse) v(reset)
ac dec 40 10k 10g
write stability_armed_i.raw i(vstretch)
alterparam stretch_current=0
alterparam stretch_voltage=1
reset
ac dec 40 10k 10g
write stability_armed_v.raw v(hold) v(sense)
.endc
.end
