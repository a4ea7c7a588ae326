.subckt sipm_channel vdd vss anode ibias range_high threshold reset vout vhold tpulse
xbias vdd vss ibias vbn vbp vcn vcp vref vref_thr bias_mirror
xtia vdd vss anode vref range_high vout vbn vbp vcn vcp cfa_tia
xcomparator vdd vss vout vref_thr threshold tpulse vbn vbp le_comparator
xstretcher vdd vss vout tpulse reset hold vbn vbp peak_stretcher
xfollower vdd vss hold vhold vbn vbp adc_follower
.ends
