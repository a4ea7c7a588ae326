* Photoelectron steps of the model amplifier on the SiPM, for the spectrum
.include header.spice
.include steps.spice
.include bench/sipm.spice
.include bench/fixture.spice
.param tphoton=150n
.param nfire=1 rqfire=1.2meg vbdfire=24

* The reference is held at the level of the transistor run, and the
* channel's load is the network fitted to it in the fit deck.
Vsupply vdd 0 {vdd}
Vreference vref 0 {vref_level}
Vrange range_high 0 {vdd}
namp vdd 0 anode vref range_high vout vout 0 0 fitted
Cdirect vout 0 {c_direct}
Rseries vout series {r_series}
Cseries series 0 {c_series}

Vcathode cathode_supply 0 32.35
Rcathode cathode_supply cathode 100
Ccathode cathode 0 1n
xfire cathode anode sipm_fire n={nfire} tphoton={tphoton} rq={rqfire} vbd={vbdfire}
xquiet cathode anode sipm_quiet n={400 - nfire}
xprotect anode anode_protection

* One cell with its R_Q 5% high and one with its breakdown 1% high give the
* spectrum its slopes.
.control
save v(vout)
foreach count 1 2 3 4 5 6
  alterparam nfire = $count
  reset
  tran 50p 185n
  write spe_{$count}.raw v(vout)
end
alterparam nfire = 1
alterparam rqfire = 1.26meg
reset
tran 50p 185n
write spe_rq.raw v(vout)
alterparam rqfire = 1.2meg
alterparam vbdfire = 24.24
reset
tran 50p 185n
write spe_breakdown.raw v(vout)
.endc
.end
