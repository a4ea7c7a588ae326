* BENCH SIPM
* Microcell values from the SiPM SPICE model of Villa et al. A firing
* branch lumps n cells that fire together, a quiet branch lumps the rest.

.subckt sipm_fire cathode anode params: n=1 tphoton=100n vbd=24 rq=1.2meg
.param rd=400 cd=50f cq=18f ilatch=20u
Cd cathode m {n*cd}
Rq m anode {rq/n}
Cq m anode {n*cq}

* avalanche switch
* The latching current scales with n, so the quench test is a fixed
* voltage over breakdown for any number of lumped cells.
Bavalanche cathode m I = v(on) * (v(cathode, m) - vbd) * n / rd
Vphoton photon 0 pwl(0 0 {tphoton} 0 {tphoton + 10p} 1 {tphoton + 40p} 1 {tphoton + 50p} 0)
Bstate next 0 V = (v(photon) > 0.5 || (v(on) > 0.5 && v(cathode, m) - vbd > ilatch * rd)) ? 1 : 0
Rstate next on 1k
Cstate on 0 1f
.ends

.subckt sipm_quiet cathode anode params: n=399
.param rq=1.2meg cd=50f cq=18f
Cd cathode m {n*cd}
Rq m anode {rq/n}
Cq m anode {n*cq}
.ends
