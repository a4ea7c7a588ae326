* Output follower over the held range, 2 pF ADC load
.include bench/fixture.spice
.param ithreshold=0

Vsupply supply 0 {vdd}
Rlead supply vdd 0.5
xpins ibias threshold bias_pins ithreshold={ithreshold}
xloads vout vhold tpulse loads
Rvout vout 0 1meg
Rtpulse tpulse 0 1meg

* The stretcher drives hold from a 1 pF cap_cmim, so a plain source stands in.
Vhold hold 0 1.35

xbias vdd 0 ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str bias_mirror
xfollower vdd 0 hold vhold vbn_str vbp_str adc_follower

.control
dc vhold 0.8 1.9 5m
write follower_dc.raw v(hold) v(vhold) v(vref)
.endc
.end
