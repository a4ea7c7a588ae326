.subckt bias_mirror vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str

* NMOS INPUT STACK
* The cascode gate sits one rppd drop above vbn, so the input devices
* run at the unit drain voltage without a separate cascode leg.
xrcn ibias vbn vss rppd w=1u l=87u            ; 20 uA x 22.5k sets vcn - vbn
xrpin ibias vcn vss rppd w=1u l=2u            ; gate load only, no DC drop
xmcn1 vbn vcn inx vss sg13_hv_nmos w=4u l=1u ng=1   ; unit cascode
xmcn2 vbn vcn inx vss sg13_hv_nmos w=4u l=1u ng=1
xmin1 inx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1   ; unit, 10 uA each
xmin2 inx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xwcn ibias vss cparasitic c=20f

* PMOS GATE LEG
xmpn1 pnx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1   ; 2 units, 20 uA
xmpn2 pnx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xmpnc1 vcp vcn pnx vss sg13_hv_nmos w=4u l=1u ng=1
xmpnc2 vcp vcn pnx vss sg13_hv_nmos w=4u l=1u ng=1
xrcp vbp vcp vss rppd w=1u l=87u              ; 20 uA x 22.5k sets vbp - vcp
xmpc1 vbp vcp ppx vdd sg13_hv_pmos w=10u l=1u ng=1  ; unit cascode
xmpc2 vbp vcp ppx vdd sg13_hv_pmos w=10u l=1u ng=1
xmp1 ppx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1   ; unit, 10 uA each
xmp2 ppx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1

* REFERENCE LEG
* Only the master lines bias this leg, so a kick on a block's own lines
* does not reach vref.
xmref refx vbp vdd vdd sg13_hv_pmos w=100u l=1u ng=10      ; 10 units, 100 uA
xmrefc vref vcp refx vdd sg13_hv_pmos w=100u l=1u ng=10
xrref vref vss vss rppd w=2u l=104u           ; 13.5k, 1.35 V at 100 uA
xcref vref vss cap_cmim w=58u l=58u           ; 5 pF, 68 ns

* THRESHOLD REFERENCE FILTER
* No DC current flows here, so vref_thr equals vref at DC, and kicks
* from the comparator's gates reach vref only through this filter.
xrthr vref vref_thr vss rppd w=1u l=20u       ; 5.2k
xcthr vref_thr vss cap_cmim w=37u l=37u       ; 2 pF, 10 ns

* AMPLIFIER LINES
* Each block's NMOS line is a copy of the input stack fed by two cascoded
* PMOS units, and each PMOS line a copy of the gate leg pulled by two
* cascoded NMOS units, so its units run at the master's drain voltage.
xtnsrc1 tnx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1        ; 2 units, 20 uA
xtnsrc2 tnx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xtnsrcc1 tncas vcp tnx vdd sg13_hv_pmos w=10u l=1u ng=1
xtnsrcc2 tncas vcp tnx vdd sg13_hv_pmos w=10u l=1u ng=1
xtnr tncas vbn_tia vss rppd w=1u l=87u
xtnc1 vbn_tia tncas tnd vss sg13_hv_nmos w=4u l=1u ng=1
xtnc2 vbn_tia tncas tnd vss sg13_hv_nmos w=4u l=1u ng=1
xtnd1 tnd vbn_tia vss vss sg13_hv_nmos w=4u l=1u ng=1
xtnd2 tnd vbn_tia vss vss sg13_hv_nmos w=4u l=1u ng=1
xtndec vbn_tia vss cap_cmim w=37u l=37u                     ; 2 pF
xtpsnk1 tpx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1         ; 2 units, 20 uA
xtpsnk2 tpx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xtpsnkc1 tpcas vcn tpx vss sg13_hv_nmos w=4u l=1u ng=1
xtpsnkc2 tpcas vcn tpx vss sg13_hv_nmos w=4u l=1u ng=1
xtpr vbp_tia tpcas vss rppd w=1u l=87u
xtpc1 vbp_tia tpcas tpd vdd sg13_hv_pmos w=10u l=1u ng=1
xtpc2 vbp_tia tpcas tpd vdd sg13_hv_pmos w=10u l=1u ng=1
xtpd1 tpd vbp_tia vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xtpd2 tpd vbp_tia vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xtpdec vbp_tia vdd cap_cmim w=37u l=37u                     ; 2 pF

* COMPARATOR LINES
xcnsrc1 cnx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xcnsrc2 cnx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xcnsrcc1 cncas vcp cnx vdd sg13_hv_pmos w=10u l=1u ng=1
xcnsrcc2 cncas vcp cnx vdd sg13_hv_pmos w=10u l=1u ng=1
xcnr cncas vbn_cmp vss rppd w=1u l=87u
xcnc1 vbn_cmp cncas cnd vss sg13_hv_nmos w=4u l=1u ng=1
xcnc2 vbn_cmp cncas cnd vss sg13_hv_nmos w=4u l=1u ng=1
xcnd1 cnd vbn_cmp vss vss sg13_hv_nmos w=4u l=1u ng=1
xcnd2 cnd vbn_cmp vss vss sg13_hv_nmos w=4u l=1u ng=1
xcndec vbn_cmp vss cap_cmim w=37u l=37u
xcpsnk1 cpx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xcpsnk2 cpx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xcpsnkc1 cpcas vcn cpx vss sg13_hv_nmos w=4u l=1u ng=1
xcpsnkc2 cpcas vcn cpx vss sg13_hv_nmos w=4u l=1u ng=1
xcpr vbp_cmp cpcas vss rppd w=1u l=87u
xcpc1 vbp_cmp cpcas cpd vdd sg13_hv_pmos w=10u l=1u ng=1
xcpc2 vbp_cmp cpcas cpd vdd sg13_hv_pmos w=10u l=1u ng=1
xcpd1 cpd vbp_cmp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xcpd2 cpd vbp_cmp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xcpdec vbp_cmp vdd cap_cmim w=37u l=37u

* STRETCHER AND FOLLOWER LINES
xsnsrc1 snx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xsnsrc2 snx vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xsnsrcc1 sncas vcp snx vdd sg13_hv_pmos w=10u l=1u ng=1
xsnsrcc2 sncas vcp snx vdd sg13_hv_pmos w=10u l=1u ng=1
xsnr sncas vbn_str vss rppd w=1u l=87u
xsnc1 vbn_str sncas snd vss sg13_hv_nmos w=4u l=1u ng=1
xsnc2 vbn_str sncas snd vss sg13_hv_nmos w=4u l=1u ng=1
xsnd1 snd vbn_str vss vss sg13_hv_nmos w=4u l=1u ng=1
xsnd2 snd vbn_str vss vss sg13_hv_nmos w=4u l=1u ng=1
xsndec vbn_str vss cap_cmim w=37u l=37u
xspsnk1 spx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xspsnk2 spx vbn vss vss sg13_hv_nmos w=4u l=1u ng=1
xspsnkc1 spcas vcn spx vss sg13_hv_nmos w=4u l=1u ng=1
xspsnkc2 spcas vcn spx vss sg13_hv_nmos w=4u l=1u ng=1
xspr vbp_str spcas vss rppd w=1u l=87u
xspc1 vbp_str spcas spd vdd sg13_hv_pmos w=10u l=1u ng=1
xspc2 vbp_str spcas spd vdd sg13_hv_pmos w=10u l=1u ng=1
xspd1 spd vbp_str vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xspd2 spd vbp_str vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xspdec vbp_str vdd cap_cmim w=37u l=37u

* SUPPLY DECOUPLING
* About 29 pF across the supply holds the dip through the board lead
* when tpulse and the stretcher switch.
xsupdec1 vdd vss cap_cmim w=70u l=70u                       ; 7.3 pF each
xsupdec2 vdd vss cap_cmim w=70u l=70u
xsupdec3 vdd vss cap_cmim w=70u l=70u
xsupdec4 vdd vss cap_cmim w=70u l=70u

.ends bias_mirror
