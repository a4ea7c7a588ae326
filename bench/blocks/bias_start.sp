* Bias mirror from a supply ramp, loaded by the four blocks that it biases
.include bench/board_parts.spice
.include cells/sipm_channel.spice
.param ithreshold=23.5u
.param tramp=1u tstop=4u

* Reset is held and the range stays high, so only the bias comes up.
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Vrange range 0 pwl(0 0 {tramp} {vdd})
Vreset reset_drive 0 pwl(0 0 {tramp} {vdd})

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel
xsipm cathode anode sipm_quiet n=400

.control
save v(xdut.vref) v(xdut.vbn_tia) v(xdut.vbp_tia) v(xdut.vbn_cmp) v(xdut.vbp_cmp) v(xdut.vbn_str) v(xdut.vbp_str) i(vsupply)
tran 2n 4u
write bias_start.raw v(xdut.vref) v(xdut.vbn_tia) v(xdut.vbp_tia) v(xdut.vbn_cmp) v(xdut.vbp_cmp)
+ v(xdut.vbn_str) v(xdut.vbp_str) i(vsupply)
.endc
.end
