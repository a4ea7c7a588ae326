* BOARD PARTS
* Everything around the channel but the supply source. A deck sets
* ithreshold, drives the nodes supply, range and reset_drive, and joins
* the channel to vdd, anode, ibias, range_high, threshold, reset, vout,
* vhold and tpulse.
.include bench/sipm.spice
.include bench/fixture.spice

Rlead supply vdd 0.5
xpins ibias threshold bias_pins ithreshold={ithreshold}
xloads vout vhold tpulse loads
Rrange range range_high 500
Rreset reset_drive reset 500

* SiPM bias filter
* A transient operating point starts with every capacitor empty. Through
* this filter the cathode charges in about 0.1 us, instead of stepping the
* SiPM by 32 V in the first time step.
Vcathode cathode_supply 0 32.35
Rcathode cathode_supply cathode 100
Ccathode cathode 0 1n

xprotect anode anode_protection
