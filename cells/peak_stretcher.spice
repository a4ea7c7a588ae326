.subckt peak_stretcher vdd vss vin trigger reset hold sense vbn vbp

* BIAS DECOUPLING
xvbpdec vbp vdd cap_cmim w=36u l=36u                            ; 2 pF

* INPUT FILTER
* The loop lags a 1 ns edge, and the held value is set by how far it
* overshoots afterwards. Rounding the edge and the positive step ahead of
* it keeps the input pair nearer its linear range, at about 7% of the
* peak. A larger resistor lets the tail pull vinf along and costs phase.
xrin vin vinf vss rppd w=4u l=7.5u                              ; about 500 ohm
xcin vinf vss cap_cmim w=25.8u l=25.8u                          ; 1 pF, 0.5 ns with xrin

* OTA INPUT STAGE
* The input pair drains are cascoded. Once the latch is set and vin
* returns, the first stage saturates, and without the cascode its swing
* couples through the input device's gate-drain capacitance into hold.
* The cascodes sit in wells of their own. With their wells on vdd the body
* effect raised fcas with the supply, and at 3.63 V and 85 C xinn ran at
* 0.24 V across and lost most of its gain.
xtail tail vbp vdd vdd sg13_hv_pmos w=200u l=1u ng=20          ; 20 units, 200 uA
xinp dcas vinf tail tail sg13_hv_pmos w=80u l=1u ng=8          ; long, wide linear range at 100 uA
xinn fcas sense tail tail sg13_hv_pmos w=80u l=1u ng=8
xcasp diode repl dcas dcas sg13_hv_pmos w=20u l=0.4u ng=4         ; own well
xcasn first repl fcas fcas sg13_hv_pmos w=20u l=0.4u ng=4         ; own well
xload1 diode diode vss vss sg13_hv_nmos w=20u l=1u ng=4
xload2 first diode vss vss sg13_hv_nmos w=20u l=1u ng=4

* WIND-UP CLAMP
* After the latch the integrator drives gate to vss and first upwards. A
* diode from first to gate stops first one Vgs above gate, near 1 V. Left
* to rise to 1.6 V it pulled fcas up with it, xinn went into triode, and
* the change of its gate charge raised hold by up to 22 mV over 300 ns.
* The diode is off in every other state, since first stays below gate + Vt.
xclamp first first gate vss sg13_hv_nmos w=20u l=0.45u ng=4      ; takes the 200 uA of a saturated first stage

* OTA SECOND STAGE
xsecond gate first vss vss sg13_hv_nmos w=40u l=0.45u ng=8      ; twice the sink, same density
xsecload secsrc vbp vdd vdd sg13_hv_pmos w=200u l=1u ng=20      ; 20 units, or the first stage overpowers it in reset
xseccas gate repl secsrc vdd sg13_hv_pmos w=40u l=0.45u ng=8     ; keeps the gate swing off vbp
xrc first cc vss rppd w=1u l=7u                                 ; about 1.9 kohm, sets the tracking crossover
xcc cc gate cap_cmim w=103u l=103u                              ; 16 pF, zero near 5 MHz for the armed margin

* INTEGRATOR RESET
* While reset is asserted the shorted Miller capacitor leaves a
* proportional OTA (gain about gm1 x 1.9 kohm), so the loop keeps hold at
* vin without winding up, and Cc is released near its idle charge.
xccrst cc reset gate vss sg13_hv_nmos w=4u l=0.45u ng=1

* SINK AND RECTIFIER
xsink follow gate vss vss sg13_hv_nmos w=20u l=0.45u ng=4       ; 100 uA at 0.8 V
xcascode hold cascode follow vss sg13_hv_nmos w=10u l=0.45u ng=2  ; small, follow moves less before it conducts

* CASCODE GATE REPLICA
xreplsrc cascode vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1       ; 1 unit, 10 uA
xrepl cascode cascode repl vss sg13_hv_nmos w=2u l=0.45u ng=1
xrepr repl vss vss rppd w=1u l=170u                             ; about 45 kohm, 0.45 V
xrepc repl vss cap_cmim w=36u l=36u                             ; 2 pF, quiets the cascode gates that follow and gate kick

* STANDING CURRENT
xstand standsrc vbp vdd vdd sg13_hv_pmos w=80u l=1u ng=8        ; 8 units, 80 uA
xstandcas follow repl standsrc vdd sg13_hv_pmos w=10u l=0.45u ng=2  ; small, little load on follow

* FOLLOWER CLAMP
* With the sink off, follow rises by about 1.3 V. The cascode takes that
* swing, so the standing source moves by about 0.14 V instead and its
* gate charge stays off vbp. The clamp keeps follow near 1.95 V at tt.
xfclamp follow repl vss vdd sg13_hv_pmos w=16u l=0.45u ng=4      ; small, little load on follow

* RESET CURRENT
* Two units of the standing current are steered into hold during reset.
* The sink current is the same in both states, so at release the
* cascode current falls back to the armed current without the OTA
* having to move.
xrstsrc rstsrc vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2         ; 2 units, 20 uA
xrstcas steer repl rstsrc vdd sg13_hv_pmos w=4u l=0.45u ng=1       ; keeps the steer swing off vbp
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
