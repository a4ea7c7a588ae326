* DC SOLUTION HINTS
* The comparator's hysteresis and the stretcher's arm latch are both
* bistable. Without a hint Newton wanders between their states and fails.
.nodeset v(tpulse)=0 v(vout)=1.35 v(anode)=1.35

* Dynamic gmin stepping divides gmin by 2 at each step instead of 10. With
* the default, several benches failed at ss_cold and went to the transient
* fallback, whose end point can be unsettled.
.option gminfactor=2
