* BOARD AROUND THE CHANNEL
* A deck sets ithreshold and drives the nodes range and reset_drive.
.include bench/board_parts.spice
.include cells/sipm_channel.spice
* signoff drops these lines for the blocks that a configuration lists, so
* every configuration runs this board. The model's own decks carry every
* block in their netlist ahead of the board, and ngspice keeps that first
* definition with a warning.
.include cells/bias_mirror.spice
.include cells/le_comparator.spice
.include cells/peak_stretcher.spice
.include cells/adc_follower.spice
.include bench/nodeset.spice

Vsupply supply 0 {vdd}

xdut vdd 0 anode ibias range_high threshold reset vout vhold tpulse sipm_channel
