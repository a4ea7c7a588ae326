* One photoelectron and the output noise of the channel on transistors, high range
.include header.spice
.include cells.spice
.include model/spe_circuit.spice

.control
noise v(vout) Iac dec 20 10k 10g
setplot noise1
write noise_spectrum.raw onoise_spectrum
save v(vout)
tran 50p 185n
write spe_1.raw v(vout)
.endc
.end
