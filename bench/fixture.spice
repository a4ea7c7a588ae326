* BENCH PINS
* Bias and threshold come from cascoded current sources on the board,
* modelled with their output resistance. Loads are the pins' next stages.

.subckt bias_pins ibias threshold params: ithreshold=23.5u
Vrail rail 0 5
Ibias rail ibias 20u
Rbias rail ibias 100meg
Ithreshold threshold 0 {ithreshold}
Rthreshold threshold 0 100meg
.ends

.subckt loads vout vhold tpulse
Cprobe vout 0 50f
Cadc vhold 0 2p
Clogic tpulse 0 50f
.ends

* Board protection at the anode pin. It never conducts in use, but keeps
* the anode within a diode drop of ground and of a 3.3 V board rail when a
* transient operating point starts with the 32 V cathode supply already on.
.subckt anode_protection anode
Vclamp clamp 0 3.3
Dlow 0 anode clamp_diode
Dhigh anode clamp clamp_diode
.model clamp_diode d is=1e-15 rs=10 cjo=0
.ends
