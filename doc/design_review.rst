Design review of the channel
============================

The plan of the channel was reviewed against the specification before any circuit was drawn, and a
second time later from the plan alone. Each finding below was worked as a concrete failing case.
Each entry keeps the finding, how serious it is, what changed and which test or run covers it. No limit was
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
       The auto-zero of the comparator during reset was reviewed and not built (see the review of
       the comparator auto-zero below). A larger, cascoded preamp pair with a gain of about 14
       gave one pulse in 13 of 16 samples (single_low bench, ``signoff sim --samples 16``, tt,
       extracted amplifier), and 11 of 16 on the present layout, whose extraction draws other
       mismatch values for the same seeds. Three further attempts are recorded in the comparator's design note;
       the best reached 16 of 16 and was not kept, because it missed other rows.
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

Review of the port and bias change
----------------------------------

Two loops close inside listed cells, and a deck can't split a node of a listed cell or of its
extraction, so each loop's break point became a port pair joined in ``sipm_channel``: ``fb`` on
cfa_tia (the top of both feedback paths, joined to ``vout``) and ``sense`` on peak_stretcher (the
OTA's inverting input, joined to ``hold``). The comparator and the stretcher kicked the shared bias
lines (finding C1 below), so every block got bias lines of its own from local legs of the bias
mirror. Before any of it was built, one reviewer who had no part in the change worked failing cases
through it on copies of the cells (schematic, hand ngspice runs at tt, ss_cold, ff_cold and ss_hot,
64 fixed-seed mismatch samples at tt). The change was built with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P-1
     - On lines of its own, the comparator's replica no longer tracked the anode under mismatch.
       Over 64 samples, idle ``vout`` minus the low-range threshold node spread from 3.31 to
       5.42 mV rms, and 12 samples instead of 7 had ``tpulse`` stuck.
     - serious
     - The replica's bias devices take the amplifier's lines (ports ``vbn_replica`` and
       ``vbp_replica``), and the comparator's own lines feed only its stages. The same samples
       then gave 3.69 mV rms and 7 stuck samples.
     - own rows single_low_mismatch and single_low_hold_mismatch, function_mismatch
   * - P-2
     - A voltage injection alone at ``sense`` overstates the stretcher's phase margin by about
       5 degrees, because ``hold`` is a high-impedance node. At ff_cold in the armed state it read
       46.2 degrees against 40.6 degrees by double injection.
     - serious
     - The stretcher loop is taken by double injection at the ``hold`` and ``sense`` pair, and the
       row takes the worse of the armed and tracking states.
     - stability row stability_stretcher
   * - P-3
     - The join of ``vout`` and ``fb`` lies outside the drawn cell, so no bench sees its
       resistance. A Metal2 jumper with two Via1 cuts at each end adds about 9 ohm, and the low
       range had 4.5 ohm of margin at ss_hot.
     - serious
     - The two pins sit side by side in the layout, and the layout script calculates the join
       with the wiring of each feedback path and counts it in the gain.
     - zt_low and zt_high rows on the extracted amplifier
   * - P-4
     - Separate lines do not keep a range change out of ``vref``: the low-range compensation plate
       was held at ``vref``. Going from the low to the high range at ss_hot moved ``vref`` by
       2.70 mV, still 1.06 mV off 200 ns later.
     - serious
     - The plate is held at ``vout``, where ``hiz`` idles, through the same hold switches. A range
       change then moved ``vref`` by 0.21 to 0.31 mV over the corners. The rest was a gate line
       beside the ``vref`` trunk of the drawn amplifier. With ``vref`` drawn between the supply
       trunks it moves 0.0074 to 0.0195 mV.
     - range-change bench in both directions
   * - P-5
     - Each unbuffered local diode ran at a Vds of 0.83 V against 0.36 V in the master, so copies
       in the blocks carried 5.6% (NMOS) and 1.8% (PMOS) less current.
     - minor
     - The local diodes are cascoded like the master input.
     - power row, channel rows at every corner
   * - P-6
     - The new netlist failed Newton and gmin stepping at tt and fell back to the transient
       operating point in 17 of 64 mismatch samples.
     - minor
     - Gentler gmin stepping (``gminfactor=2`` in bench/nodeset.spice), with which every bench
       but the stability bench reaches its operating point without the transient fallback, some
       of them by gmin stepping. The stability bench, whose armed
       stretcher is an integrator in a loop of very high DC gain, carries hints on the named nodes
       of all five blocks, the six lines included, from the mean of its operating points over the
       four corners. All ten of its runs now reach an operating point without the transient
       fallback at every corner, the two low-range amplifier runs at ff_cold by gmin stepping.
     - signoff notes; stability bench at the four corners (notes on the channel)

The reviewer found no fault in the headroom of the new sources at ss_cold and ff_cold, the start-up
of the new lines from a 1 us ramp, the amplifier's loop gain at the ``vout`` and ``fb`` pair (57.8
to 62.9 degrees, at least 10.8 dB of gain margin at tt and ff_cold), and the move of ``vref`` after a
timing pulse, which fell from about 2.6 mV to under 0.05 mV. Not checked in that review: extraction
and substrate coupling, start-up at ss_hot, mismatch away from tt and the noise of the local lines.

Review of the first landing
---------------------------

The landed channel was run by simulation at tt and ss_hot first and at the other corners where it
mattered (schematic). The small-signal design held. Eight faults were found, each worked as a
failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - After a timing pulse ``vref`` and the anode swung about -2 mV and +2.5 mV over 200 ns, and
       a range change moved ``vref`` about 3 mV for 0.3 to 0.8 us.
     - serious
     - The path was the stretcher, not the comparator: when the latch set, ``follow`` rose 1.26 V
       and the standing source's gate-drain capacitance kicked the shared ``vbp``. Cascodes on
       the swinging sources of the stretcher, bias lines of its own for every block (see the port
       review), and the low-range compensation plate held at ``vout`` instead of ``vref``.
     - own rows kick_after_pulse, kick_after_range and spe_charge (bench ``bias_kick``)
   * - C2
     - At 8 and 10 photoelectrons in the high range, ``vout`` swings back above the threshold about
       10 ns after the photon and the comparator fires twice.
     - serious
     - The swing is the amplifier's impulse response after a clipped peak. A hold-off timer (rppd
       and cap_cmim, no bias line) keeps ``tpulse`` high until 30 ns after the comparator last
       released.
     - own rows large_high_fewest, large_high_most, large_low_fewest and large_low_most (bench
       ``large_pulses``, 1 to 30 PE high range, 1 to 60 PE low range)
   * - C3
     - A range change fired ``tpulse`` in both directions: -111 mV at ``vout`` going to the high
       range at tt, while neither range gate conducted.
     - serious
     - Make-before-break range drivers with 30 to 50 ns ramps on every gate line (notes on the
       range change). At tt on the extracted amplifier the glitch is +18.3 mV going low and
       -3.6 mV going high, with no edge. User rule: keep reset asserted across a range change and
       for 0.5 us after it.
     - own rows range_to_low_pulses, range_to_low_hold, range_to_high_pulses and
       range_to_high_hold (bench ``range_change``, glitch edges printed)
   * - C4
     - At ff, 3.63 V, 85 C with bcs passives the held ratio was 0.68 (high) and 0.67 (low).
     - serious
     - The input-pair cascodes had their wells on vdd, and their body effect left xinn 0.24 V
       across at 3.63 V. The cascodes now sit in wells of their own: 0.739 and 0.726 there.
     - crossings record (``doc/crossings.md``), notes of the stretcher
   * - C5
     - The held value rose about 1.4 mV (1 PE) and 13 mV (8 PE) between 50 and 300 ns.
     - minor
     - The integrator wound up once ``vin`` returned, and xinn's gate charge moved ``hold``. A diode
       from ``first`` to ``gate`` stops the wind-up.
     - own rows hold_flat_1pe and hold_flat_8pe (bench ``hold_timing``, flat within 1% from
       50 ns on; earliest sample time 8.3 to 36.9 ns over the corners), drift printed
   * - C6
     - Some benches reached their operating point only through the transient fallback, with the
       arm latch set.
     - serious
     - Every deck drives reset and the range pin through the operating point, and
       bench/nodeset.spice starts ``tpulse``, ``vout`` and the anode in their idle state. The
       stability bench adds hints on the named nodes of every block, bias lines included.
     - signoff notes of every run
   * - C7
     - The low range read +13.2% at ss_hot and -10.7% at ff_cold.
     - serious
     - Both feedback paths shortened so that the extremes sit about equally far from the limits
       with the calculated wiring added (+11.7% and -11.8% low, +11.3% and -11.3% high).
     - zt rows on the extracted amplifier
   * - C8
     - The stretcher loop had 46 degrees at ff_cold in the armed state (41.4 degrees by double
       injection).
     - minor
     - A 16 pF Miller capacitor moves the OTA's zero to 5 MHz, and smaller devices on ``follow``
       lower its pole. At least 54.2 degrees in every state at the four corners (hand runs).
     - stability row stability_stretcher

Review of the work plan for corners, layout and model
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - Double injection can't be set up at nodes inside a listed cell or its extraction.
     - serious
     - Port pairs ``vout``/``fb`` and ``hold``/``sense``, joined in ``sipm_channel``.
     - bench ``stability``
   * - D2
     - Once cfa_tia simulates from its extraction, a patch to its schematic reaches no bench.
     - serious
     - The layout key sits in the shared cell include, and the feedback fault patches the layout
       script (``build = "make layout"``).
     - planted layout fault, caught by zt_high
   * - D3
     - One device per extracted finger would make the channel about three times slower.
     - serious
     - Fewer, wider fingers: 380 devices in the extraction against about 700. The channel bench
       takes about 117 s at tt on the extraction against 65 s on the schematic.
     - CI time
   * - D4
     - The start-up row could not fail.
     - serious
     - Settling windows 2 us past the limit, final values from the window's end, a drift bound.
     - bench ``startup``
   * - D5
     - The low-range auto-zero was in no work item.
     - serious
     - It belongs to the model and datasheet work and stays listed.
     - signoff/pending (auto_zero)
   * - S6
     - A capacitance-only extraction leaves out the metal in series with the feedback resistors.
     - minor
     - The layout script calculates it: 2.24 ohm in the low range and 8.93 ohm in the high range
       at typical metal (3.48 and 14.76 ohm at the high end), most of it in the vias at the rppd
       ends. The paths were shortened with it counted. The amplifier's own configuration
       simulates the rc extraction, which reads 1985 / 246.5 ohm at tt, within 1 ohm of that sum.
       The channel benches keep the capacitance-only extraction, which runs three times faster.
     - row bw_high of the amplifier's configuration (rc extraction); channel zt rows; listed in
       signoff/pending (feedback_wiring)
   * - D6
     - Around the rc extraction the anode idled 4.4 mV high, and one low-range photoelectron went
       uncounted.
     - serious
     - Input-pair gates and xmp1's well fed apart from the followers' bias current.
     - linearity rows of the amplifier's configuration

Review of the comparator auto-zero
----------------------------------

An auto-zero of the comparator during reset was proposed for S4. It would have added a ``reset``
port to le_comparator, shorted the threshold rppd during reset, stored the preamp's output
difference on two coupling capacitors ahead of the second stage and held ``decide`` low. Because it
changes the block's ports, one reviewer who had no part in the proposal worked failing cases through
it before anything was built. The reviewer ran a DC sweep of the threshold pin over 16 fixed-seed
mismatch samples (tt, extracted amplifier, low range), a trial copy of the proposed comparator and a
leakage run at 85 C. The sweep splits the error, referred to the preamp input, into three parts.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Part, 16 samples
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
   * - idle ``vout`` minus the replica output
     - 1.14
     - 2.54
     - -3.28 to 6.44
   * - preamp offset
     - -0.60
     - 4.51
     - -7.73 to 6.05
   * - later stages, through a preamp gain of 2.95 at balance
     - 1.80
     - 2.23
     - -2.13 to 6.37
   * - depth at 3 uA today
     - 6.45
     - 7.54
     - -3.92 to 19.67
   * - depth with ideal output storage
     - 4.71
     - 2.23
     - 0.14 to 8.64

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 28 29

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A1
     - Storage removes only the preamp and ``vout``-to-replica parts. The later stages stay,
       through a preamp gain of 2.95 at balance (5 is a large-signal ratio) and a coupling loss
       of 0.853, so even ideal storage leaves 4.71 +- 2.23 mV of depth against a 10 mV
       photoelectron. One sample sits at 0.14 mV and fires on noise, three at 7.1 to 8.6 mV.
     - fatal
     - Not built. A preamp gain of at least 8 at balance comes first.
     - own rows single_low_mismatch and single_low_hold_mismatch
   * - A2
     - With reset low at the operating point the stored gates have only the 1 Tohm shunt: in the
       trial they sat at 73 mV, the second stage was off, ``tpulse`` high and the arm latch set.
       No .op, .ac or .noise bench can hold the released state, so the stability bench's armed
       state would be taken with a wrong comparator.
     - fatal
     - Not built. A fix in continuous time keeps every bench on a DC operating point.
     - bench ``stability``
   * - A3
     - The jitter bench's balanced copy of the comparator can't hold the working state either, so
       the preamp noise would read low, as in R4.
     - serious
     - Not built, as A2.
     - bench ``jitter``
   * - A4
     - The threshold shunt carries the user current. Its 231 ohm at tt stores 0.69 mV of the
       5.9 mV depth as zero, and puts a MOS term back into a depth built to track the rppd (R3).
     - serious
     - A later proposal switches the preamp's reference gate in series instead.
     - none, not built
   * - A5
     - Inverter delays are tens of ps against a 1 ns reset edge through 500 ohm, so the switches
       open together. The threshold switch kicks ``threshold`` 61 mV deep while the storage is
       still partly on (0.3 mV of residue at the input), and ``decide`` may release while the
       second stage is balanced.
     - serious
     - A later proposal sets the release order by an RC delay in the cell.
     - none, not built
   * - A6
     - A photon in the last few ns before release is stored as the zero and blinds the channel,
       or sticks ``tpulse`` high after a large pulse, until the next reset. About 0.4% of resets
       at 1 MHz of dark counts (estimate).
     - serious
     - A reference that freezes no sample, or a stated loss rate.
     - none, not built
   * - A7 to A12
     - Range-change settling at other corners, leakage at 85 C (0.12 to 0.15 pA a gate, a reset
       at least once a second), noise frozen at release (about 40% more jitter, estimate), delay
       and coupling loss, switch drive at 2.97 V, ``tpulse`` held low through reset.
     - minor
     - Would be datasheet rules and bench runs for a built auto-zero.
     - none, not built
   * - A13
     - The 3 uA bench threshold gives 5.5 to 6.5 mV of depth against a 10.05 mV photoelectron on
       the extracted amplifier, 55 to 65% of it rather than half.
     - minor
     - Kept at 3 uA, which leaves the larger margin toward a stuck ``tpulse``; the datasheet gives
       the threshold against depth.
     - bench ``single_low``

The verdict was not to build the auto-zero. The fix acts at the devices instead: a larger preamp
pair and a higher preamp gain at balance, with no change of ports. With a 70 um2 pair at 300 uA,
cascodes and a gain of about 14, 13 of 16 samples count the photon, and the threshold that the
comparator acts at is 4.75 mV below idle with a sigma of 2.94 mV over the samples (tt, extracted
amplifier). A second preamp pair that compares the replica with ``vout`` through a 1 us low-pass
cancels the replica's error without a port change and reached 16 of 16 (sigma 1.75 mV), but it
missed the jitter row at ss_hot, the start-up and range-change photoelectron at ss_hot and one
low-range photoelectron 1.8 us after a large high-range event, and it was not kept. The rows
single_low_mismatch and single_low_hold_mismatch stay in ``signoff/pending`` with these figures;
the attempts are in the comparator's design note.
