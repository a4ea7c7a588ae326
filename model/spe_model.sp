* One photoelectron through the channel with the model amplifier, high range
.include header.spice
.include cells.spice
.include model/spe_circuit.spice

.control
save v(vout)
tran 50p 185n
write spe_1.raw v(vout)
.endc
.end
