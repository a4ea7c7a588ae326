Design review of the channel
============================

The plan of the channel was reviewed against the specification before any circuit was drawn, and a
second time later from the plan alone. Each finding below was worked as a concrete failing case.
We keep the finding, how serious it is, what changed and which test or run covers it. No limit was
eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A stretcher idling on a tiny bleed must move its follower gate by 0.35 to 0.5 V before hold
       moves, which needs an OTA far faster than a stable loop allows. Small pulses fall into a dead
       zone.
     - fatal
     - The loop is kept linear before the pulse by a standing current. The arm latch, set by
       tpulse, takes that current off hold ahead of the peak.
     - channel rows hold_high and hold_low, linearity row, stretcher phase margin (stability bench,
       not built yet)
   * - R2
     - With a bleed only, the follower pole sits inside the stretcher loop (2 to 14 degrees of
       margin) and hold needs about 1.5 ms to reach idle after power-up.
     - serious
     - The standing current moves the follower pole above the OTA crossover. Reset is asserted
       through power-up and pulls hold to idle.
     - stability and start-up benches (not built yet)
   * - R3
     - An absolute threshold voltage drifts by 3.4 photoelectrons against an idle level set by an
       rppd, so tpulse sticks at ff_cold and never fires at ss_hot.
     - serious
     - The threshold is a pin current through an rppd matched to the 2 kohm feedback resistor, hung
       from the channel's own reference.
     - function and function_mismatch rows, one threshold current at every corner
   * - R4
     - Jitter taken with the preamp off balance mixes two gains and reads low.
     - serious
     - The preamp noise comes from a .noise run with the preamp balanced at the threshold. Both
       noises are referred to vout and divided by the vout slope at the crossing.
     - jitter row, unit test of the jitter arithmetic
   * - R5
     - An 18 ohm range gate holds two to four photoelectrons of channel charge, and a range change
       after the reset leaves a held glitch.
     - serious
     - Gate NMOS and PMOS sized for equal channel charge and switched from one edge. The channel
       bench changes range at 800 ns and resets at 1000 ns.
     - channel bench sequence, range_glitches printed in every run
   * - R6
     - Counting tpulse edges over the whole run lets a missed event plus a range-change glitch pass.
     - serious
     - Edges are counted in 30 ns windows after each photon plus the dark intervals. The range-change
       interval is printed apart as range_glitches.
     - function rows, unit tests of the edge count with a missed event plus a glitch
   * - R7
     - The switched-out low-range compensation capacitor floats, and the first change to the low
       range shares about -1.2 V onto vout.
     - serious
     - Its free plate is held at the high-impedance node's level while switched out.
     - start-up bench (not built yet), channel bench range change
   * - R8
     - Filtering vref noise to 10% of the output noise needs 24 pF and breaks the start-up time.
     - minor
     - Reference legs of about 100 uA with about 5 pF, and 0.3 mV of output noise budgeted for vref.
     - noise row, start-up row (not built yet)
   * - R9
     - The low-range photoelectron is about 12 mV, and the SiPM's own compression bends the held
       peak by about 2% at N = 1.
     - minor
     - Estimates corrected, about 1% of the linearity limit left for the circuit.
     - linearity row; the run with the model amplifier comes with the model (not built yet)
   * - R10
     - A fixed latching current never quenches a branch of two or more lumped cells.
     - minor
     - The latching current scales with the number of cells.
     - test of the bench SiPM quench at N = 1 and N = 8
   * - R11
     - With the standing current on, hold follows vout both ways, so a slow comparator loses part
       of the peak and a pulse under the threshold is not held.
     - serious
     - Comparator and latch delay budgeted at 0.5 ns at ss_hot. The linearity bench uses a
       low-range threshold. Only pulses that cross the threshold are held.
     - channel rows hold_high and hold_low at every corner, linearity row
