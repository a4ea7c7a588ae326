* BOARD AROUND THE CHANNEL
* A deck sets ithreshold and drives the nodes range and reset_drive.
.include bench/board_parts.spice
.include cells/sipm_channel.spice
.include bench/nodeset.spice

Vsupply supply 0 {vdd}

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel
