.subckt bias_mirror vdd vss ibias vbn vbp vcn vcp vref vref_thr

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
xmref refx vbp vdd vdd sg13_hv_pmos w=100u l=1u ng=10      ; 10 units, 100 uA
xmrefc vref vcp refx vdd sg13_hv_pmos w=100u l=1u ng=10
xrref vref vss vss rppd w=2u l=104u           ; 13.5k, 1.35 V at 100 uA
xcref vref vss cap_cmim w=58u l=58u           ; 5 pF, 68 ns

* THRESHOLD REFERENCE FILTER
* No DC current flows here, so vref_thr equals vref at DC, and kicks
* from the comparator's gates reach vref only through this filter.
xrthr vref vref_thr vss rppd w=1u l=20u       ; 5.2k
xcthr vref_thr vss cap_cmim w=37u l=37u       ; 2 pF, 10 ns

.ends bias_mirror
