.subckt le_comparator vdd vss vin vref_thr threshold tpulse vbn vbp

* REPLICA OF THE AMPLIFIER INPUT STAGE
* Half of xmn1, xmp1, xmn2 and xmp2 in cfa_tia at the same finger width, l and
* current per finger, so every Vgs and the output level match the idle anode.
* Half of a 25-unit bias device is 12 units plus one half-width finger.
xrn1 vdd vref_thr rgp vss sg13_hv_nmos w=10u l=0.5u ng=2         ; half of xmn1
xrn1b1 rgp vbn vss vss sg13_hv_nmos w=48u l=1u ng=12             ; 12 units
xrn1b2 rgp vbn vss vss sg13_hv_nmos w=2u l=1u ng=1               ; half unit
xrp1 vss vref_thr rgn rgn sg13_hv_pmos w=14.4u l=0.5u ng=3       ; half of xmp1
xrp1b1 rgn vbp vdd vdd sg13_hv_pmos w=120u l=1u ng=12            ; 12 units
xrp1b2 rgn vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1               ; half unit
xrn2 rdn rgn replica vss sg13_hv_nmos w=40u l=0.5u ng=8          ; half of xmn2
xrp2 rdp rgp replica replica sg13_hv_pmos w=80u l=0.5u ng=16     ; half of xmp2, own well
xrdn rdn rdn vdd vdd sg13_hv_pmos w=100u l=0.5u ng=20            ; half of xmt1, drain near 2.37 V
xrdp rdp rdp vss vss sg13_hv_nmos w=120u l=1u ng=24              ; half of xmb1, drain near 0.85 V

* THRESHOLD RESISTOR
xrth1 replica rth vss rppd w=2u l=7.325u b=0                     ; as xrh1
xrth2 rth threshold vss rppd w=2u l=7.325u b=0                   ; as xrh2
xcth threshold vss cap_cmim w=12u l=12u                          ; 0.22 pF, soaks preamp kickback
xwth threshold vss cparasitic c=30f

* PREAMP
xpretail pretail vbn vss vss sg13_hv_nmos w=80u l=1u ng=20       ; 20 units, 200 uA
xprein1 prep vin pretail vss sg13_hv_nmos w=20u l=0.45u ng=4      ; about 30 fF on vin
xprein2 pren threshold pretail vss sg13_hv_nmos w=20u l=0.45u ng=4
xpreload1 prep prep vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2         ; gain about 1.6, no latch-up of the pair
xpreload2 pren pren vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2

* SECOND STAGE
xmidtail midtail vbn vss vss sg13_hv_nmos w=60u l=1u ng=15        ; 15 units, 150 uA
xmidin1 midn prep midtail vss sg13_hv_nmos w=10u l=0.45u ng=2
xmidin2 midp pren midtail vss sg13_hv_nmos w=10u l=0.45u ng=2
xmidload1 midn midn vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xmidload2 midp midp vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* HYSTERESIS
* While tpulse is high a small current is taken from midn, which holds the
* output until vin comes back above the threshold by a few mV. It is off at
* idle, so the set point is not moved and nothing loads decide.
xhytail hytail vbn vss vss sg13_hv_nmos w=1u l=4u ng=1           ; 1/16 of a unit, about 0.6 uA
xhy1 midn tpulse hytail vss sg13_hv_nmos w=1u l=0.45u ng=1

* THIRD STAGE
xsectail sectail vbn vss vss sg13_hv_nmos w=120u l=1u ng=30       ; 30 units, 300 uA, slews decide
xsecin1 secm midp sectail vss sg13_hv_nmos w=10u l=0.45u ng=2
xsecin2 decide midn sectail vss sg13_hv_nmos w=10u l=0.45u ng=2
xsecmir1 secm secm vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
xsecmir2 decide secm vdd vdd sg13_hv_pmos w=7.5u l=0.4u ng=2      ; 6% short, keeps decide low at a 6 mV idle

* OUTPUT INVERTERS
xinv1n sense decide vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1      ; small, light load on decide
xinv1p sense decide vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1         ; skewed high, off at idle at 3.63 V
xinv2n tpulse sense vss vss sg13_hv_nmos w=3u l=0.45u ng=1        ; 60 fF load
xinv2p tpulse sense vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2

.ends le_comparator
