* CHANNEL ON THE BOARD, ONE FIRING BRANCH
* Reset is held through the operating point and released before the photon.
* The firing branch takes its count, R_Q and breakdown from global
* parameters, so one session can step them.
.include bench/board.spice
.param ithreshold=23.5u
.param tphoton=150n
.param nfire=1 rqfire=1.2meg vbdfire=24

Vrange range 0 {vdd}
Vreset reset_drive 0 pulse({vdd} 0 100n 1n 1n 1 2)

xfire cathode anode sipm_fire n={nfire} tphoton={tphoton} rq={rqfire} vbd={vbdfire}
xquiet cathode anode sipm_quiet n={400 - nfire}
Iac 0 anode dc 0 ac 1
