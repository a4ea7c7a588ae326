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
     - The loop is kept linear by a standing current of 100 uA on a follower node of its own, which
       never flows into hold (see S3). An NMOS rectifier couples that node to hold. A residual dead
       zone of about 0.15 V on the follower node costs about 3% of one low-range photoelectron.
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
     - The stretcher now detects the peak before its latch sets: hold falls through the rectifier
       and rises at only about 0.5 mV/ns, so a late latch costs about 0.5 mV for each nanosecond
       after the peak instead of the peak itself. The comparator still misses the 0.5 ns budget
       (0.75 ns at tt and 0.94 ns at ss_hot for a 47 mV depth, 1.59 ns at ss_hot for 6 mV; block
       bench, schematic). The linearity bench uses a low-range threshold. Only pulses that cross the
       threshold are held.
     - channel rows hold_high and hold_low at every corner, linearity row

Second review
-------------

The second review took the plan and the specification alone and worked six cases. Each was then
run on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The diamond buffer puts the anode at vref + \|Vgs,p\| - Vgs,n. At a skewed lot the idle level
       moves by about 60 mV, so a threshold hung from vref either sticks or never fires.
     - serious
     - Confirmed on the amplifier: -60.5 mV at mos_sf and +61.5 mV at mos_fs (schematic, hand ngspice
       runs at 3.3 V and 27 C). The comparator's
       threshold resistor is now driven by a half-scale replica of the input buffer (same finger
       widths, lengths and current per finger), which sits within 0.3 mV of the anode at tt, the
       three other signed-off corners, sf and fs (schematic, hand ngspice runs).
     - own configuration ``signoff/skew.toml``: the channel bench at sf and fs, rows
       function_skewed, missed_skewed and hold_high_skewed
   * - S2
     - A signed reset residue makes a failed reset read negative, so it passes a row with only a
       maximum.
     - serious
     - reset_pct is the absolute difference over the absolute held amplitude.
     - unit test of the residue with under- and overshooting resets of either sign
   * - S3
     - Cutting a standing current of 100 uA at the latch leaves the follower-diode sinking it from
       hold, which costs more than a low-range photoelectron and not as a constant pedestal.
     - serious
     - The standing current now lives on the follower node and never enters hold. An NMOS rectifier
       couples the follower node to hold, only about 0.5 uA of armed current flows into hold, and
       the latch cuts just that. Reset steers 20 uA into hold and lets the loop stop it at vout.
       The plan named a PMOS follower-diode; a PMOS with its source on hold can't block once its
       other side rises above hold, so the rectifier is an NMOS.
     - channel rows hold_high and hold_low, linearity row, single_low rows
   * - S4
     - In the low range the 6 mV threshold is smaller than the DC error between idle vout and the
       threshold reference, so single photoelectrons are lost or tpulse sticks.
     - serious
     - Confirmed: under mismatch 7 of 16 samples miss a low-range photoelectron at a 3 uA threshold
       (single_low bench, ``signoff run``, schematic). The same budget bit in the high range: one
       sample in 16 of function_mismatch idled 40 mV below the anode through mirror mismatch in
       the amplifier and counted 3 pulses. Split and degenerated mirrors now hold vout within
       9.4 mV of the anode over 16 samples, and function_mismatch is met.
       The replica and a single reference leg for vref and vref_thr remove the systematic part.
       The auto-zero of the comparator during reset is not built; it needs a reset input on the
       comparator, which changes the block's ports and goes through review first.
     - own rows single_low_mismatch and single_low_hold_mismatch (listed in signoff/pending),
       function_mismatch
   * - S5
     - The threshold current also flows through the 16.5 kohm vref_thr source, so the real depth
       is about nine times the intended one.
     - serious
     - The threshold rppd hangs from the replica's low-impedance output (about 0.21 kohm at tt), not
       from vref_thr, which carries no DC current. The depth was run at 0, 3, 23.5 and 50 uA at the
       four corners: 2.17 kohm of slope at tt, 51 mV at 23.5 uA (schematic, hand ngspice runs).
     - jitter bench (threshold set by current at half a photoelectron), channel rows at every corner
   * - S6
     - A capacitance-only extraction leaves out the metal and via resistance in series with the
       feedback resistors, which can use up the 0.4% left in the low-range gain budget.
     - minor until drawn
     - Not built yet. The layout of cfa_tia must extract or calculate the feedback path's wiring
       resistance, put it in the simulated netlist and trim the rppd length by it.
     - layout of cfa_tia (listed in signoff/pending)
