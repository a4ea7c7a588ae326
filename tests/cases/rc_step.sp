* RC step written as a raw file for the reader tests
Vstep in 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
R1 in out 1k
C1 out 0 1p
Iac 0 out dc 0 ac 1
.control
tran 50p 20n
write rc_tran.raw v(in) v(out)
ac dec 10 1meg 10g
write rc_ac.raw v(out)
.endc
.end
