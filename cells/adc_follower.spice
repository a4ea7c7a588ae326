.subckt adc_follower vdd vss hold vhold vbn vbp

* LOCAL SOURCE BIAS
* The source's drain follows vhold, and its gate-drain charge on the
* shared vbp line settled over some 100 ns. A local leg from vbn keeps
* the gate node low-impedance, so the follower settles in nanoseconds.
xlegn mirror vbn vss vss sg13_hv_nmos w=12u l=1u ng=3           ; 3 units, 30 uA
xlegp mirror mirror vdd vdd sg13_hv_pmos w=30u l=1u ng=3        ; 3 units

* SOURCE FOLLOWER
* The follower sits in its own n-well with the bulk at its source, so the
* gain stays near one and the shift is one plain Vsg.
xsource vhold mirror vdd vdd sg13_hv_pmos w=250u l=1u ng=25     ; 25 units, 250 uA
xfollow vss hold vhold vhold sg13_hv_pmos w=60u l=0.4u ng=12     ; low Vsg for headroom at ss
xwire vhold vss cparasitic c=20f

.ends adc_follower
