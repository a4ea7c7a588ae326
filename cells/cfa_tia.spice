.subckt cfa_tia vdd vss anode vref range_high vout fb vbn vbp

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
* Under mismatch the mirror error flows through the 2 kohm feedback resistor and
* moves idle vout off the anode. Every mirror and cascode device is split into 20
* instances, because the kit draws one length offset per instance whatever its
* size, and the mirror sources are degenerated with rppd, so the copy comes mostly
* from resistor matching. The bypass caps keep the degeneration out of the loop
* above about 250 MHz.
xmt1_1 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1             ; 0.25 V overdrive
xmt1_2 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_3 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_4 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_5 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_6 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_7 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_8 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_9 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_10 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_11 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_12 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_13 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_14 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_15 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_16 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_17 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_18 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_19 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt1_20 xt dn st1 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt2_1 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1             ; bias-unit density, 0.33 V across xmt1
xmt2_2 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_3 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_4 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_5 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_6 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_7 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_8 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_9 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_10 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_11 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_12 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_13 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_14 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_15 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_16 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_17 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_18 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_19 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt2_20 dn vcpl xt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt3_1 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_2 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_3 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_4 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_5 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_6 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_7 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_8 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_9 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_10 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_11 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_12 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_13 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_14 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_15 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_16 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_17 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_18 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_19 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt3_20 yt dn st3 vdd sg13_hv_pmos w=10u l=0.5u ng=1
xmt4_1 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_2 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_3 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_4 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_5 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_6 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_7 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_8 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_9 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_10 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_11 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_12 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_13 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_14 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_15 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_16 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_17 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_18 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_19 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1
xmt4_20 hiz vcpl yt vdd sg13_hv_pmos w=15u l=0.5u ng=1

xrt1 vdd st1 vss rppd w=20u l=16.2u b=0                         ; 214 ohm, 0.14 V drop at tt
xrt3 vdd st3 vss rppd w=20u l=16.2u b=0
xct1 st1 vdd cap_cmim w=44.7u l=44.7u                          ; 3 pF, zero at 250 MHz
xct3 st3 vdd cap_cmim w=44.7u l=44.7u

* BOTTOM MIRROR
xmb1_1 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1               ; long and wide, short hv NMOS has low output resistance
xmb1_2 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_3 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_4 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_5 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_6 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_7 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_8 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_9 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_10 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_11 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_12 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_13 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_14 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_15 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_16 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_17 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_18 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_19 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb1_20 xb dp sb1 vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_1 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1               ; bias-unit density, 0.35 V across xmb1
xmb2_2 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_3 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_4 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_5 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_6 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_7 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_8 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_9 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_10 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_11 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_12 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_13 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_14 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_15 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_16 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_17 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_18 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_19 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb2_20 dp vcnl xb vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_1 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_2 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_3 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_4 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_5 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_6 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_7 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_8 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_9 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_10 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_11 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_12 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_13 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_14 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_15 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_16 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_17 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_18 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_19 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb3_20 yb dp sb3 vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_1 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_2 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_3 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_4 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_5 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_6 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_7 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_8 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_9 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_10 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_11 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_12 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_13 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_14 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_15 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_16 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_17 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_18 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_19 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1
xmb4_20 hiz vcnl yb vss sg13_hv_nmos w=12u l=1u ng=1

xrb1 sb1 vss vss rppd w=20u l=10.7u b=0                         ; 143 ohm, 0.09 V drop at tt
xrb3 sb3 vss vss rppd w=20u l=10.7u b=0
xcb1 sb1 vss cap_cmim w=44.7u l=44.7u                          ; 3 pF, zero at 370 MHz
xcb3 sb3 vss cap_cmim w=44.7u l=44.7u

* CASCODE BIAS
* The cascode gates must sit one degeneration drop further from the rail than
* the shared vcn and vcp, so each comes from a diode above a matched drop.
xrtb vdd rtb vss rppd w=2u l=57.4u b=0                          ; 0.15 V at 20 uA
xqtb vcpl vcpl rtb vdd sg13_hv_pmos w=8u l=2u ng=1              ; Vsg sets the xmt1 drain
xstb vcpl vbn vss vss sg13_hv_nmos w=8u l=1u ng=2               ; 2 bias units
xrbb rbb vss vss rppd w=2u l=38.2u b=0                          ; 0.1 V at 20 uA
xqbb vcnl vcnl rbb vss sg13_hv_nmos w=1.8u l=2u ng=1            ; Vgs sets the xmb1 drain
xsbb vcnl vbp vdd vdd sg13_hv_pmos w=20u l=1u ng=2              ; 2 bias units

* COMPENSATION
* In the high range the free plate of xccl is held at vout, where hiz idles, so
* a range change moves little charge. Holding it at vref put that charge into the
* reference filter, and vref then took some 200 ns to settle.
xcc hiz vss cap_cmim w=18.25u l=18.25u                          ; 0.5 pF, the drawn hiz adds about 0.14 pF
xccl cfree vss cap_cmim w=51.6u l=51.6u                         ; 4.0 pF added in the low range
xsn3 hiz low_on cfree vss sg13_hv_nmos w=60u l=0.45u ng=4           ; 37 ohm, zero above 1 GHz
xsp3 hiz low_off cfree cfree sg13_hv_pmos w=45u l=0.4u ng=3          ; equal charge with xsn3
xsn4 vout low_off cfree vss sg13_hv_nmos w=2u l=0.45u ng=1           ; hold switch, small charge
xsp4 vout low_on cfree cfree sg13_hv_pmos w=1.5u l=0.4u ng=1

* OUTPUT BUFFER
xmn3 vdd hiz on vss sg13_hv_nmos w=24u l=0.5u ng=2              ; 140 uA, Vgs matches xmp4
xmn3b on vbn vss vss sg13_hv_nmos w=60u l=1u ng=4               ; 15 bias units
xmp3 vss hiz op op sg13_hv_pmos w=19u l=0.5u ng=2               ; 150 uA, Vsg matches xmn4
xmp3b op vbp vdd vdd sg13_hv_pmos w=150u l=1u ng=10             ; 15 bias units
xmn4 vdd op vout vss sg13_hv_nmos w=88u l=0.5u ng=8             ; 700 uA, Vgs matches xmp3 so hiz idles at vout
xmp4 vss on vout vout sg13_hv_pmos w=260u l=0.5u ng=20          ; 700 uA, low overdrive keeps the sinking gm up

* FEEDBACK
* Each path is rppd plus its gate plus the drawn wiring, which the extraction
* leaves out (8.9 and 2.2 ohm at typical metal, printed by layout/cfa_tia.py).
* The rppd are shortened so that ss_hot and ff_cold sit symmetric about 2 kohm
* and 250 ohm with the wiring counted. The gates sit on the anode side, which
* stays at vref. fb is the top of both paths and is joined to vout one level up.
xrh1 fb fh1 vss rppd w=2u l=7.25u b=0                           ; 2 kohm path, segment 1
xrh2 fh1 fh vss rppd w=2u l=7.25u b=0                           ; 2 kohm path, segment 2
xsn1 fh high_on anode vss sg13_hv_nmos w=60u l=0.45u ng=4            ; 37 ohm with xsp1
xsp1 fh high_off anode anode sg13_hv_pmos w=45u l=0.4u ng=3           ; equal charge with xsn1
xrl1 fb fl vss rppd w=2u l=3.365u b=0                           ; 250 ohm path, half of it
xrl2 fb fl vss rppd w=2u l=3.365u b=0                           ; 250 ohm path, the other half in parallel
xsn2 fl low_on anode vss sg13_hv_nmos w=240u l=0.45u ng=16          ; 9.2 ohm with xsp2
xsp2 fl low_off anode anode sg13_hv_pmos w=180u l=0.4u ng=12         ; equal charge with xsn2

* RANGE DRIVERS
* Make before break. The path being selected turns on at once, and the path being
* left turns off only after the delay of xrdl and xcdl, so the loop stays closed
* while the anode sits between the gate thresholds. The low-range compensation
* switch follows the low path, so the overlap is compensated for the lower gain.
xdn0 nsel range_high vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; small input load
xdp0 nsel range_high vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xrdl nsel nslow vss rppd w=1u l=387u b=0                        ; about 100 kohm
xcdl nslow vss cap_cmim w=32u l=32u                             ; 1.5 pF, about 100 ns of overlap
xdn3 late nslow vss vss sg13_hv_nmos w=1u l=0.45u ng=1          ; range_high delayed
xdp3 late nslow vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xnorp1 norx range_high vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1    ; not (range_high or late)
xnorp2 high_offd late norx vdd sg13_hv_pmos w=4u l=0.4u ng=1
xnorn1 high_offd range_high vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xnorn2 high_offd late vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xnandp1 low_ond range_high vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; not (range_high and late)
xnandp2 low_ond late vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xnandn1 low_ond range_high nandx vss sg13_hv_nmos w=2u l=0.45u ng=1
xnandn2 nandx late vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xdn1 high_ond high_offd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xdp1 high_ond high_offd vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xdn2 low_offd low_ond vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xdp2 low_offd low_ond vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

* GATE RAMPS
* Every gate line is an rppd into 0.8 pF, a cap_cmim topping up the gates that
* it drives, so both halves of each gate ramp together over 30 to 50 ns. The
* channel charge of the wide gates then reaches the anode and hiz as a small
* current that the closed loop absorbs.
xrgh1 high_ond high_on vss rppd w=1u l=155u b=0                 ; 40 kohm
xrgh2 high_offd high_off vss rppd w=1u l=155u b=0
xrgl1 low_ond low_on vss rppd w=1u l=232u b=0                  ; 60 kohm, slower where it switches in the high range
xrgl2 low_offd low_off vss rppd w=1u l=232u b=0
xcgh1 high_on vss cap_cmim w=21.9u l=21.9u                      ; 0.72 pF beside 0.08 pF of gates
xcgh2 high_off vss cap_cmim w=22.3u l=22.3u                     ; 0.75 pF beside 0.06 pF
xcgl1 low_on vss cap_cmim w=18.8u l=18.8u                       ; 0.53 pF beside 0.27 pF
xcgl2 low_off vss cap_cmim w=20.3u l=20.3u                      ; 0.62 pF beside 0.18 pF
.ends
