.subckt peak_stretcher vdd vss vin trigger reset hold vbn vbp

* BIAS DECOUPLING
xvbpdec vbp vdd cap_cmim w=36u l=36u                            ; 2 pF

* OTA INPUT STAGE
* The input pair drains are cascoded. Once the latch is set and vin
* returns, the first stage saturates, and without the cascode its swing
* couples through the input device's gate-drain capacitance into hold.
xtail tail vbp vdd vdd sg13_hv_pmos w=100u l=1u ng=10          ; 10 units, 100 uA
xinp dcas vin tail tail sg13_hv_pmos w=80u l=0.5u ng=8          ; wide for gm at 50 uA
xinn fcas hold tail tail sg13_hv_pmos w=80u l=0.5u ng=8
xcasp diode repl dcas vdd sg13_hv_pmos w=20u l=0.4u ng=4
xcasn first repl fcas vdd sg13_hv_pmos w=20u l=0.4u ng=4
xload1 diode diode vss vss sg13_hv_nmos w=10u l=1u ng=2
xload2 first diode vss vss sg13_hv_nmos w=10u l=1u ng=2
xclamp1 first first clampmid vss sg13_hv_nmos w=20u l=0.45u ng=4  ; two diodes clamp first
xclamp2 clampmid clampmid vss vss sg13_hv_nmos w=20u l=0.45u ng=4

* OTA SECOND STAGE
xsecond gate first vss vss sg13_hv_nmos w=20u l=0.45u ng=4      ; replica of the sink density
xsecload gate vbp vdd vdd sg13_hv_pmos w=100u l=1u ng=10        ; 10 units, 100 uA
xrc first cc vss rppd w=1u l=10.2u                              ; about 2.7 kohm, 3 kohm overshoots at ss_cold
xcc cc gate cap_cmim w=73u l=73u                                ; 8 pF

* INTEGRATOR RESET
* While reset is asserted the shorted Miller capacitor leaves a
* proportional OTA (gain about gm1 x 2 kohm), so the loop keeps hold at
* vin without winding up, and Cc is released near its idle charge.
xccrst cc reset gate vss sg13_hv_nmos w=4u l=0.45u ng=1

* SINK AND RECTIFIER
xsink follow gate vss vss sg13_hv_nmos w=20u l=0.45u ng=4       ; 100 uA at 0.8 V
xcascode hold cascode follow vss sg13_hv_nmos w=10u l=0.45u ng=2  ; small, follow moves less before it conducts

* CASCODE GATE REPLICA
xreplsrc cascode vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1       ; 1 unit, 10 uA
xrepl cascode cascode repl vss sg13_hv_nmos w=2u l=0.45u ng=1
xrepr repl vss vss rppd w=1u l=170u                             ; about 45 kohm, 0.45 V
xrepc repl vss cap_cmim w=18u l=18u                             ; 0.5 pF, quiets the cascode gates

* STANDING CURRENT
xstand follow vbp vdd vdd sg13_hv_pmos w=80u l=1u ng=8          ; 8 units, 80 uA

* FOLLOWER CLAMP
* With the sink off, follow would rise to vdd and put the standing
* sources into triode. Their gate charge then moves vbp, and with it
* vref and vout, by several millivolts for hundreds of nanoseconds.
xfclamp1 follow follow fclampmid vss sg13_hv_nmos w=10u l=0.45u ng=2  ; small, little load on follow
xfclamp2 fclampmid fclampmid vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* RESET CURRENT
* Two units of the standing current are steered into hold during reset.
* The sink current is the same in both states, so at release the
* cascode current falls back to the armed current without the OTA
* having to move.
xrstsrc steer vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2          ; 2 units, 20 uA
xrsthold hold resetb steer vdd sg13_hv_pmos w=4u l=0.4u ng=1
xrstfollow follow reset steer vdd sg13_hv_pmos w=4u l=0.4u ng=1

* ARMED CURRENT
xarmsrc armed vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1           ; about 0.5 uA, hold rises 0.5 mV/ns
xarmsw hold latched armed vdd sg13_hv_pmos w=1u l=0.4u ng=1     ; small, small kick

* ARM LATCH
xnor1pa l1 reset vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xnor1pb latched unlatched l1 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xnor1na latched reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xnor1nb latched unlatched vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xnor2pa l2 trigger vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xnor2pb unlatched latched l2 vdd sg13_hv_pmos w=4u l=0.4u ng=1
xnor2na unlatched trigger vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xnor2nb unlatched latched vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* RESET INVERTER
xrstinvp resetb reset vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xrstinvn resetb reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* HOLD
xchold hold vss cap_cmim w=25.8u l=25.8u                        ; 1 pF
xwire hold vss cparasitic c=30f

.ends peak_stretcher
