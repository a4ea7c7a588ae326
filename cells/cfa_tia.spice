.subckt cfa_tia vdd vss anode vref range_high vout vbn vbp vcn vcp

* INPUT BUFFER
xmn1 vdd vref gp vss sg13_hv_nmos w=20u l=0.5u ng=4             ; 240 uA, drives the xmp2 gate
xmn1b gp vbn vss vss sg13_hv_nmos w=100u l=1u ng=25             ; 25 bias units
xmp1 vss vref gn gn sg13_hv_pmos w=28.8u l=0.5u ng=6            ; 250 uA, width nulls anode offset at tt
xmp1b gn vbp vdd vdd sg13_hv_pmos w=250u l=1u ng=25             ; 25 bias units
xmn2 dn gn anode vss sg13_hv_nmos w=80u l=0.5u ng=16            ; 650 uA, sets input resistance
xmp2 dp gp anode anode sg13_hv_pmos w=160u l=0.5u ng=32         ; 650 uA, own well at anode
xcgn anode gn cap_cmim w=18u l=18u                              ; 0.49 pF, keeps xmn2 on through a fast anode jump
xcgp anode gp cap_cmim w=18u l=18u                              ; 0.49 pF, same for xmp2

* TOP MIRROR
* The input side is a low-voltage cascode (gate on the cascode drain), so both
* mirror devices sit at the same drain voltage without an extra Vgs of headroom.
xmt1 xt dn vdd vdd sg13_hv_pmos w=200u l=0.5u ng=40             ; 0.25 V overdrive
xmt2 dn vcp xt vdd sg13_hv_pmos w=300u l=0.5u ng=60             ; bias-unit density, drain of xmt1 near vdd - 0.37 V
xmt3 yt dn vdd vdd sg13_hv_pmos w=200u l=0.5u ng=40
xmt4 hiz vcp yt vdd sg13_hv_pmos w=300u l=0.5u ng=60

* BOTTOM MIRROR
xmb1 xb dp vss vss sg13_hv_nmos w=240u l=1u ng=48               ; long and wide, short hv NMOS has low output resistance
xmb2 dp vcn xb vss sg13_hv_nmos w=240u l=1u ng=48               ; bias-unit density, drain of xmb1 near 0.34 V
xmb3 yb dp vss vss sg13_hv_nmos w=240u l=1u ng=48
xmb4 hiz vcn yb vss sg13_hv_nmos w=240u l=1u ng=48

* COMPENSATION
* In the high range the free plate of xccl is held at vref, which is also the
* DC level of hiz (the two diamonds skew in opposite directions), so a range
* change moves almost no charge.
xcc hiz vss cap_cmim w=18u l=18u                                ; 0.49 pF, 150 MHz in the high range
xccl cfree vss cap_cmim w=47u l=47u                             ; 3.3 pF added in the low range
xsn3 hiz rb cfree vss sg13_hv_nmos w=60u l=0.45u ng=12          ; 37 ohm, zero above 1 GHz
xsp3 hiz rh cfree cfree sg13_hv_pmos w=45u l=0.4u ng=9          ; equal charge with xsn3
xsn4 vref rh cfree vss sg13_hv_nmos w=2u l=0.45u ng=1           ; hold switch, small charge into vref
xsp4 vref rb cfree cfree sg13_hv_pmos w=1.5u l=0.4u ng=1

* OUTPUT BUFFER
xmn3 vdd hiz on vss sg13_hv_nmos w=24u l=0.5u ng=4              ; 140 uA, Vgs matches xmp4
xmn3b on vbn vss vss sg13_hv_nmos w=60u l=1u ng=15              ; 15 bias units
xmp3 vss hiz op op sg13_hv_pmos w=19u l=0.5u ng=4               ; 150 uA, Vsg matches xmn4
xmp3b op vbp vdd vdd sg13_hv_pmos w=150u l=1u ng=15             ; 15 bias units
xmn4 vdd op vout vss sg13_hv_nmos w=88u l=0.5u ng=16            ; 700 uA, Vgs matches xmp3 so hiz idles at vout
xmp4 vss on vout vout sg13_hv_pmos w=260u l=0.5u ng=40          ; 700 uA, low overdrive keeps the sinking gm up

* FEEDBACK
* Each path is rppd plus its gate at tt: 2 x 981.6 + 36.7 = 2000 ohm and
* 481.5 / 2 + 9.2 = 250 ohm. The gates sit on the anode side, which stays at vref.
xrh1 vout fh1 vss rppd w=2u l=7.325u b=0                        ; 2 kohm path, segment 1
xrh2 fh1 fh vss rppd w=2u l=7.325u b=0                          ; 2 kohm path, segment 2
xsn1 fh rh anode vss sg13_hv_nmos w=60u l=0.45u ng=12           ; 37 ohm with xsp1
xsp1 fh rb anode anode sg13_hv_pmos w=45u l=0.4u ng=9           ; equal charge with xsn1
xrl1 vout fl vss rppd w=2u l=3.455u b=0                         ; 250 ohm path, segment 1
xrl2 vout fl vss rppd w=2u l=3.455u b=0                         ; 250 ohm path, segment 2
xsn2 fl rb anode vss sg13_hv_nmos w=240u l=0.45u ng=48          ; 9.2 ohm with xsp2
xsp2 fl rh anode anode sg13_hv_pmos w=180u l=0.4u ng=36         ; equal charge with xsn2

* RANGE DRIVERS
xdn0 nsel range_high vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; small input load
xdp0 nsel range_high vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xdn1 rh nsel vss vss sg13_hv_nmos w=6u l=0.45u ng=1             ; 0.6 pF of gates per phase
xdp1 rh nsel vdd vdd sg13_hv_pmos w=15u l=0.4u ng=3
xdn2 rb rh vss vss sg13_hv_nmos w=6u l=0.45u ng=1
xdp2 rb rh vdd vdd sg13_hv_pmos w=15u l=0.4u ng=3

* WIRE LOADS
xwa anode vss cparasitic c=50f
xwh hiz vss cparasitic c=30f
xwo vout vss cparasitic c=30f
.ends
