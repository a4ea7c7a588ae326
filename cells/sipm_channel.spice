.subckt sipm_channel vdd vss anode ibias range_high threshold reset vout vhold tpulse
xbias vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str bias_mirror
xtia vdd vss anode vref range_high vout vout vbn_tia vbp_tia cfa_tia
xcomparator vdd vss vout vref_thr threshold tpulse vbn_cmp vbp_cmp vbn_tia vbp_tia le_comparator
xstretcher vdd vss vout tpulse reset hold hold vbn_str vbp_str peak_stretcher
xfollower vdd vss hold vhold vbn_str vbp_str adc_follower
.ends
