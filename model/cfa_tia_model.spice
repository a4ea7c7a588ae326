* The model amplifier under the name and ports of cfa_tia
.subckt cfa_tia vdd vss anode vref range_high vout fb vbn vbp
namp vdd vss anode vref range_high vout fb vbn vbp fitted
.ends
