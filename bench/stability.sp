* Loop gain of the amplifier and of the stretcher by double injection, full SiPM at the anode
.include bench/board_parts.spice
.include bench/nodeset.spice
.param ithreshold=23.5u high=1 armed=0
.param cfa_voltage=1 cfa_current=0 stretch_voltage=0 stretch_current=0

Vsupply supply 0 {vdd}
Vrange range 0 {high * vdd}
Vreset reset_drive 0 {(1 - armed) * vdd}

* CHANNEL
* sipm_channel with each loop opened between a port pair: vout and fb of
* the amplifier, hold and sense of the stretcher. Everything else is wired
* as there, so node names match the other benches.
.subckt sipm_channel_open vdd vss anode ibias range_high threshold reset vout fb hold sense vhold tpulse
xbias vdd vss ibias vref vref_thr vbn_tia vbp_tia vbn_cmp vbp_cmp vbn_str vbp_str bias_mirror
xtia vdd vss anode vref range_high vout fb vbn_tia vbp_tia cfa_tia
xcomparator vdd vss vout vref_thr threshold tpulse vbn_cmp vbp_cmp vbn_tia vbp_tia le_comparator
xstretcher vdd vss vout tpulse reset hold sense vbn_str vbp_str peak_stretcher
xfollower vdd vss hold vhold vbn_str vbp_str adc_follower
.ends

xdut vdd 0 anode ibias range_high threshold reset vout fb hold sense vhold tpulse sipm_channel_open
xsipm cathode anode sipm_quiet n=400

* STARTING STATE
* Every run reaches its operating point by Newton or gmin stepping from the
* hints below and those of bench/nodeset.spice. Armed, the stretcher is an
* integrator in a loop of very high DC gain, and Newton found that state only
* with a hint on every block. Without the amplifier's or the comparator's
* hints ss_cold fell back to the transient operating point. Each value is the
* mean over the four corners of the tracking-state operating point of this
* deck (gmin stepping, extracted amplifier). Nodes that sit a fixed drop
* below the supply are given from vdd.

* BIAS LINES
.nodeset v(xdut.xbias.vbn)=0.852 v(xdut.xbias.vcn)=1.312
+ v(xdut.xbias.vbp)={vdd-0.910} v(xdut.xbias.vcp)={vdd-1.371}
.nodeset v(xdut.vbn_tia)=0.852 v(xdut.vbn_cmp)=0.852 v(xdut.vbn_str)=0.852
+ v(xdut.vbp_tia)={vdd-0.910} v(xdut.vbp_cmp)={vdd-0.910} v(xdut.vbp_str)={vdd-0.910}

* REFERENCE AND MIRROR
.nodeset v(xdut.vref)=1.386 v(xdut.vref_thr)=1.386
.nodeset v(xdut.xbias.inx)=0.365 v(xdut.xbias.pnx)=0.374 v(xdut.xbias.ppx)={vdd-0.317}
+ v(xdut.xbias.refx)={vdd-0.318}
.nodeset v(xdut.xbias.tncas)=1.314 v(xdut.xbias.tnd)=0.366 v(xdut.xbias.tnx)={vdd-0.319}
+ v(xdut.xbias.tpcas)={vdd-1.371} v(xdut.xbias.tpd)={vdd-0.317} v(xdut.xbias.tpx)=0.374
.nodeset v(xdut.xbias.cncas)=1.314 v(xdut.xbias.cnd)=0.366 v(xdut.xbias.cnx)={vdd-0.319}
+ v(xdut.xbias.cpcas)={vdd-1.371} v(xdut.xbias.cpd)={vdd-0.317} v(xdut.xbias.cpx)=0.374
.nodeset v(xdut.xbias.sncas)=1.314 v(xdut.xbias.snd)=0.366 v(xdut.xbias.snx)={vdd-0.319}
+ v(xdut.xbias.spcas)={vdd-1.371} v(xdut.xbias.spd)={vdd-0.317} v(xdut.xbias.spx)=0.374

* AMPLIFIER
.nodeset v(fb)=1.376 v(xdut.xtia.fh)=1.376 v(xdut.xtia.fl)=1.376 v(xdut.xtia.cfree)=1.376
+ v(xdut.xtia.hiz)=1.389 v(xdut.xtia.gn)=2.530 v(xdut.xtia.gp)=0.387
+ v(xdut.xtia.dn)={vdd-1.154} v(xdut.xtia.dp)=0.984
.nodeset v(xdut.xtia.xt)={vdd-0.474} v(xdut.xtia.yt)={vdd-0.478} v(xdut.xtia.st1)={vdd-0.138}
+ v(xdut.xtia.st3)={vdd-0.139} v(xdut.xtia.xb)=0.444 v(xdut.xtia.yb)=0.448
+ v(xdut.xtia.sb1)=0.092 v(xdut.xtia.sb3)=0.092
.nodeset v(xdut.xtia.vcpl)={vdd-1.558} v(xdut.xtia.rtb)={vdd-0.173} v(xdut.xtia.vcnl)=1.423
+ v(xdut.xtia.rbb)=0.105 v(xdut.xtia.on)=0.458 v(xdut.xtia.op)=2.514

* COMPARATOR
.nodeset v(xdut.xcomparator.replica)=1.370 v(xdut.xcomparator.rth)=1.346 v(threshold)=1.323
+ v(xdut.xcomparator.rgn)=2.530 v(xdut.xcomparator.rgp)=0.387
+ v(xdut.xcomparator.rdn)={vdd-1.159} v(xdut.xcomparator.rdp)=0.966
+ v(xdut.xcomparator.rsn)={vdd-0.145} v(xdut.xcomparator.rsp)=0.090
.nodeset v(xdut.xcomparator.pretail)=0.465 v(xdut.xcomparator.prep)={vdd-1.358}
+ v(xdut.xcomparator.pren)={vdd-1.070} v(xdut.xcomparator.midtail)={vdd-2.207}
+ v(xdut.xcomparator.midn)={vdd-0.831} v(xdut.xcomparator.midp)={vdd-1.571}
+ v(xdut.xcomparator.sectail)={vdd-2.616} v(xdut.xcomparator.secm)={vdd-1.281}
+ v(xdut.xcomparator.decide)={vdd-2.575} v(xdut.xcomparator.hytail)=0
.nodeset v(xdut.xcomparator.sense)={vdd-0.055} v(xdut.xcomparator.fired)=0
+ v(xdut.xcomparator.timer)={vdd} v(xdut.xcomparator.busy)=0 v(xdut.xcomparator.idle)={vdd}
+ v(xdut.xcomparator.outstack)=0

* STRETCHER AND FOLLOWER
.nodeset v(hold)=1.384 v(sense)=1.384 v(xdut.xstretcher.vinf)=1.376
+ v(xdut.xstretcher.tail)=2.322 v(xdut.xstretcher.dcas)=1.435 v(xdut.xstretcher.fcas)=1.421
+ v(xdut.xstretcher.diode)=0.949 v(xdut.xstretcher.first)=0.807 v(xdut.xstretcher.cc)=0.816
+ v(xdut.xstretcher.gate)=0.818 v(xdut.xstretcher.secsrc)=1.925
.nodeset v(xdut.xstretcher.follow)=0.503 v(xdut.xstretcher.cascode)=1.338
+ v(xdut.xstretcher.repl)=0.461 v(xdut.xstretcher.standsrc)=2.000
+ v(xdut.xstretcher.rstsrc)=1.943 v(xdut.xstretcher.steer)=1.589 v(xdut.xstretcher.armed)=1.424
.nodeset v(vhold)=2.328 v(xdut.xfollower.mirror)={vdd-0.931}

* INJECTION
* A voltage source in series from the driving node to the loaded one, and
* a current into the driving node. Each run has one of the four at 1.
Vcfa fb vout dc 0 ac {cfa_voltage}
Icfa 0 vout dc 0 ac {cfa_current}
Vstretch sense hold dc 0 ac {stretch_voltage}
Istretch 0 hold dc 0 ac {stretch_current}

* ARM LATCH
* With reset released the latch is bistable at DC, and the operating point
* lands on either state whatever the nodeset. A 0 V source holds it clear.
* The post checks that the source carries no current, so the latch is in a
* state that it holds by itself.
Vclear xdut.xstretcher.latched 0 0

.control
* Every run starts from a fresh circuit and the hints above, because an
* operating point that started from the last run's solution wandered into
* the transient fallback.

* AMPLIFIER LOOP, HIGH RANGE
ac dec 40 10k 10g
write stability_high_v.raw v(vout) v(fb)
alterparam cfa_voltage=0
alterparam cfa_current=1
reset
ac dec 40 10k 10g
write stability_high_i.raw i(vcfa)

* AMPLIFIER LOOP, LOW RANGE
alterparam high=0
reset
ac dec 40 10k 10g
write stability_low_i.raw i(vcfa)
alterparam cfa_voltage=1
alterparam cfa_current=0
reset
ac dec 40 10k 10g
write stability_low_v.raw v(vout) v(fb)

* STRETCHER LOOP, TRACKING DURING RESET
alterparam high=1
alterparam cfa_voltage=0
alterparam stretch_voltage=1
reset
op
write stability_track_op.raw i(vclear) v(xdut.xstretcher.unlatched) v(tpulse) v(reset)
ac dec 40 10k 10g
write stability_track_v.raw v(hold) v(sense)
alterparam stretch_voltage=0
alterparam stretch_current=1
reset
ac dec 40 10k 10g
write stability_track_i.raw i(vstretch)

* STRETCHER LOOP, ARMED
alterparam armed=1
reset
op
write stability_armed_op.raw i(vclear) v(xdut.xstretcher.unlatched) v(tpulse) v(reset)
ac dec 40 10k 10g
write stability_armed_i.raw i(vstretch)
alterparam stretch_current=0
alterparam stretch_voltage=1
reset
ac dec 40 10k 10g
write stability_armed_v.raw v(hold) v(sense)
.endc
.end
