* DC SOLUTION HINTS
* The comparator's hysteresis and the stretcher's arm latch are both
* bistable. Without a hint Newton wanders between their states and fails.
.nodeset v(tpulse)=0 v(vout)=1.35 v(anode)=1.35
