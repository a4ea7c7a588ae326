.subckt le_comparator vdd vss vin vref_thr threshold tpulse vbn vbp vbn_replica vbp_replica

* REPLICA OF THE AMPLIFIER INPUT STAGE
* Half of xmn1, xmp1, xmn2 and xmp2 in cfa_tia at the same finger width, l and
* current per finger, so every Vgs and the output level match the idle anode.
* Half of a 25-unit bias device is 12 units plus one half-width finger.
* The bias devices take the amplifier's own lines, so that the replica
* follows the amplifier's bias under mismatch. The loads sit on half-scale
* copies of the amplifier's mirror degeneration, so the output pair runs at
* the amplifier's drain voltages.
xrn1 vdd vref_thr rgp vss sg13_hv_nmos w=10u l=0.5u ng=2         ; half of xmn1
xrn1b1 rgp vbn_replica vss vss sg13_hv_nmos w=48u l=1u ng=12     ; 12 units
xrn1b2 rgp vbn_replica vss vss sg13_hv_nmos w=2u l=1u ng=1       ; half unit
xrp1 vss vref_thr rgn rgn sg13_hv_pmos w=14.4u l=0.5u ng=3       ; half of xmp1
xrp1b1 rgn vbp_replica vdd vdd sg13_hv_pmos w=120u l=1u ng=12    ; 12 units
xrp1b2 rgn vbp_replica vdd vdd sg13_hv_pmos w=5u l=1u ng=1       ; half unit
xrn2 rdn rgn replica vss sg13_hv_nmos w=40u l=0.5u ng=8          ; half of xmn2
xrp2 rdp rgp replica replica sg13_hv_pmos w=80u l=0.5u ng=16     ; half of xmp2, own well
xrdn rdn rdn rsn vdd sg13_hv_pmos w=100u l=0.5u ng=20            ; half of xmt1
xrdp rdp rdp rsp vss sg13_hv_nmos w=120u l=1u ng=24              ; half of xmb1
xrsn vdd rsn vss rppd w=10u l=16.2u b=0                          ; half of xrt1, 0.14 V at tt
xrsp rsp vss vss rppd w=10u l=10.7u b=0                          ; half of xrb1, 0.09 V at tt

* THRESHOLD RESISTOR
xrth1 replica rth vss rppd w=2u l=7.325u b=0                     ; as xrh1
xrth2 rth threshold vss rppd w=2u l=7.325u b=0                   ; as xrh2
xcth threshold vss cap_cmim w=12u l=12u                          ; 0.22 pF, soaks preamp kickback
xwth threshold vss cparasitic c=30f

* PREAMP
* The pair sets the comparator's offset, so it has about eight times the
* area of the earlier 20u/0.45u pair. Its gate capacitance loads vout, so it
* is kept wide rather than long, and cascodes keep the pair's Cgd from being
* multiplied by the preamp gain (164 fF of gate capacitance on vin at idle).
xpretail pretail vbn vss vss sg13_hv_nmos w=120u l=1u ng=30      ; 30 units, 300 uA
xprein1 prepd vin pretail vss sg13_hv_nmos w=100u l=0.7u ng=20   ; 70 um2, about 1.2 mV sigma for the pair
xprein2 prend threshold pretail vss sg13_hv_nmos w=100u l=0.7u ng=20
xprecas1 prep cas prepd vss sg13_hv_nmos w=20u l=0.45u ng=4      ; narrow, little capacitance on prep
xprecas2 pren cas prend vss sg13_hv_nmos w=20u l=0.45u ng=4

* The cascode gate sits one weak NMOS diode above the pair's common source,
* so the pair keeps its drain voltage at every input level and corner.
xcasbias cas vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1           ; one unit, 10 uA
xcasdiode cas cas pretail vss sg13_hv_nmos w=1u l=4u ng=1         ; about 0.3 V above the pair's Vgs

* Each load is a diode of two fingers beside a cross-coupled device of one
* finger, so the cross-coupled part has half the diode's gm. The gain near
* balance is about 14, and the pair still has one stable state.
xpreload1 prep prep vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2
xpreload2 pren pren vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2
xprecross1 prep pren vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xprecross2 pren prep vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

* A small current taken from pren moves the fire point about 2 mV above the
* pin node, so at 3 uA the comparator acts 0.3 to 0.6 of a low-range
* photoelectron below idle over the corners, inside the window that
* mismatch of the idle level leaves.
xbleed pren vbn vss vss sg13_hv_nmos w=4u l=4u ng=1              ; about 3 uA, 1.7 mV at the pair's gm

* SECOND STAGE
xmidtail midtail vbn vss vss sg13_hv_nmos w=60u l=1u ng=15        ; 15 units, 150 uA
xmidin1 midn prep midtail vss sg13_hv_nmos w=10u l=0.45u ng=2
xmidin2 midp pren midtail vss sg13_hv_nmos w=10u l=0.45u ng=2
xmidload1 midn midn vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmidload2 midp midp vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* HYSTERESIS
* While tpulse is high a small current is taken from midn, which holds the
* output until vin comes back above the threshold by a few tenths of a mV.
* It is off at idle, so the set point is not moved and nothing loads decide.
xhytail hytail vbn vss vss sg13_hv_nmos w=5u l=4u ng=1           ; about 4 uA, 0.37 to 0.60 mV at the preamp gain
xhy1 midn tpulse hytail vss sg13_hv_nmos w=1u l=0.45u ng=1

* THIRD STAGE
xsectail sectail vbn vss vss sg13_hv_nmos w=120u l=1u ng=30       ; 30 units, 300 uA, slews decide
xsecin1 secm midp sectail vss sg13_hv_nmos w=10u l=0.45u ng=2
xsecin2 decide midn sectail vss sg13_hv_nmos w=10u l=0.45u ng=2
xsecmir1 secm secm vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
xsecmir2 decide secm vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2

* OUTPUT STAGE
* tpulse is the NAND of sense and idle, so it rises with the comparator and
* falls only once the hold-off timer has run out.
xinv1n sense decide vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1      ; small, light load on decide
xinv1p sense decide vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1         ; skewed high, off at idle at 3.63 V
xoutp1 tpulse sense vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2         ; rising edge, 60 fF load
xoutp2 tpulse idle vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xoutn1 tpulse sense outstack vss sg13_hv_nmos w=3u l=0.45u ng=1   ; falling edge is not timed
xoutn2 outstack idle vss vss sg13_hv_nmos w=3u l=0.45u ng=1

* RETRIGGER HOLD-OFF
* The amplifier's impulse response swings back by about 7% of the fast
* peak some 8 ns after the photon and dips again near 13 ns. Above a few
* photoelectrons that swing crosses the threshold twice. The timer is
* emptied while the comparator fires and recharges through an rppd after
* it releases, and tpulse stays high until the timer passes the trip point.
* An RC timer takes nothing from the bias lines, and its time is a ratio of
* the supply, so it holds over supply.
xfiredn fired sense vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; small, light load on sense
xfiredp fired sense vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xtimerdis timer fired vss vss sg13_hv_nmos w=4u l=0.45u ng=1      ; empties the timer in about 1 ns
xtimerres vdd timer vss rppd w=1u l=566u                          ; 150 kohm
xtimercap timer vss cap_cmim w=14.1u l=14.1u                      ; 0.3 pF, 45 ns, trip after about 30 ns
xbusyn busy timer vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xbusyp busy timer vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xidlen idle busy vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xidlep idle busy vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1

.ends le_comparator
