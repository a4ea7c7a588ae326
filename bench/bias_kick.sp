* Moves of the shared reference after timing pulses and a range change
.include bench/board.spice
.param ithreshold=23.5u
.param fref=100k tsettle=1500n tarea=2u trange=4800n

* The move after a pulse is read from tquiet on. Before that the amplifier
* is still ringing, and its input buffer, whose gates sit on vref, couples
* the anode swing into vref. That part is printed apart.
.param tquiet=20n

* SEQUENCE
* Reset is released 400 ns before each photon, so that its own kick has
* settled, and is held for 200 ns from the range change, as the user must.
Vrange range 0 pwl(0 {vdd} {trange} {vdd} {trange + 1n} 0)
Vreset reset_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 2550n 0 2551n {vdd} 2600n {vdd} 2601n 0
+ {trange} 0 {trange + 1n} {vdd} {trange + 200n} {vdd} {trange + 201n} 0)

* The post reads the breakdown of the fired cells for the charge of a pulse.
.param vbd=24
xhigh_1 cathode anode sipm_fire n=1 tphoton=500n vbd={vbd}
xhigh_8 cathode anode sipm_fire n=8 tphoton=3000n vbd={vbd}
xquiet cathode anode sipm_quiet n=391
Iac 0 anode dc 0 ac 1

* Steps up to 1 ns. The range move and the charge agree with a 100 ps run
* within 0.05% and the pulse moves within 3% (tt), at a sixth of the run time.
.control
save v(vout)
ac dec 10 10k 1meg
write bias_kick_ac.raw v(vout)
save v(vout) v(xdut.vref) v(anode) v(cathode) v(tpulse)
tran 1n 6300n
write bias_kick.raw v(vout) v(xdut.vref) v(anode) v(cathode) v(tpulse)
.endc
.end
