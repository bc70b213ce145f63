Minga design review
===================

The plan was reviewed before design work by readers who had only the requirements and the plan.
The table keeps each fault they could show, its severity, the fix as built and the run that covers
it. Severity is high where a binding row would fail, medium where a row passes only by luck or a
check could pass a broken circuit, and low where a budget was wrong without a row at risk yet.
Runs are ``signoff run signoff/minga.toml`` (CI) unless a make target is named.

1. Plan review
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - Offset corrected only at the input-pair drains cannot reach the post-amplifier offsets at
       low gain (about 50 mV σ left at 200 mVpp input).
     - high
     - Two loops. minga_offset senses a1 and corrects at xp and xn, minga_offset_chain senses the
       pins and corrects at a2. Both have a sense stage ahead of the filter for loop gain.
     - offset_min_gain_mc (project row, 40 samples at 1.62 V) and offset_mc. The 10-sample Monte
       Carlo of acquire_200mv and agc_step is the make target mc10.
   * - 2
     - OUTBUF on the constant-gm reference loses its swing ceiling at ss_cold.
     - high
     - OUTBUF tail from an ibias copy (25 uA × 280).
     - outbuf_ceiling (project row, ≥ 450 mVpp) at every corner, acquire_200mv at ss_cold, and
       acquire_vref250 at every corner (make target vref250). That run regulates at 240.9 to
       269.6 mVpp and acquires within 483.7 ns at every corner (design note 32).
   * - 3
     - The settling budget used a log-domain rule while the loop is linear in amplitude and clips
       in overload.
     - high
     - Integrator capacitor 11 pF with a 1.65 k zero, fast bleed and an overload boost for large
       errors, vc clamped at nlo and nhi.
     - agc_step, acquire_8mv, acquire_200mv, agc_loop_8mv and agc_loop_200mv at every corner.
       At 8 mVpp and ff_hot the loop is slower than the budget, 463 ns to settle after a 1 dB step
       of vref against 122 ns at 200 mVpp (step records of the CI run of fa6a42a), and by
       injection it crosses over at 0.98 against 2.94 MHz (agc_loop_8mv and agc_loop_200mv),
       listed in signoff/pending as review:loop_speed.
   * - 4
     - Stage gain budgeted as gm·RL, ignoring ro at L = 0.15 um.
     - high
     - Stages sized for gm·(RL ∥ ro) by py/minga/sizing.py, chain 36.5 dB typical.
     - gain_range prints gmax_db at every corner, acquire_8mv at every corner.
   * - 5
     - A detector taking the larger pin reads output offset as amplitude.
     - medium
     - Peaks of both pins summed through 10 k resistors, behind a preamplifier with a matched
       replica.
     - amplitude_8mv_mc (project row, 10 samples) at tt, met in the CI run.
   * - 6
     - PA3 drives OUTBUF's input capacitance, missing from the pole budget.
     - high
     - PA1 to PA3 identical and sized for PA3's load. The sizing script prints the OUTBUF input
       capacitance.
     - ac_maxgain at every corner on the extracted core (CI run), 992.3 MHz at ss_hot.
   * - 7
     - Loop and step benches could pass a dead circuit, and start-up ramped vdd and en together.
     - medium
     - measure.py withholds a loop or step figure when vc ends within 5 % of a clamp, when the
       response misses 90 % of its step (for the loop benches, of the expected 1 dB), when a loop
       response has not settled within a fifth of its segment, or when the bias monitor is under
       half nominal.
       bias_startup toggles en at steady vdd and also ramps vdd with en high.
     - pytest cases on railed, dead and garbled waveforms. bias_startup at every corner.
   * - 8
     - An operating point at a data level stores that level in the offset loops.
     - medium
     - Every stimulus starts at zero differential (py/minga/stimulus.py).
     - make check-stimulus regenerates and compares the committed PWL files.
   * - 9
     - The CPU budget counted only the longest run.
     - low
     - agc_step at 2.05 us. agc_loop runs 7.2 us with 3 us after each vref step, five times the
       slowest settling (agc_loop_8mv at ff_hot). CPU seconds are measured per bench.
     - The README's results table and the recorded CI time.
   * - 10
     - Constant-gm currents rise at ff_hot, so PA1 nears triode at minimum gain.
     - medium
     - PA load drop budgeted at ff_hot. The VGA output common mode moves 377 mV at ff_hot,
       over the 350 mV budget, but PA1 keeps 296 mV of margin.
     - pa1_margin (project row, ≥ 50 mV) at every corner.

2. Second review
----------------

Four further cases were worked from the plan without simulation. Each was then run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 1
     - After a 20 to 200 mVpp step the output sits at the OUTBUF ceiling, the detector decays at
       only 0.3 to 0.5 V/us, and the integrator cuts several dB too much gain.
     - high
     - Held. A fast bleed path mirrors the excess of vpk over vrp beyond a threshold onto both
       hold capacitors and adds nothing near balance. overshoot_up is at most 1.93 dB and
       settle_down at most 281 ns at the corners.
     - agc_step at every corner.
   * - 2
     - A reference that never starts passes the start-up row, because readiness was judged
       against each current's own final value, and no bench ramps vdd with en high.
     - high
     - Held. measure.py judges readiness against the currents of a live operating point at the
       same corner and fails if they are not reached. bias_startup also ramps vdd with en tied
       high.
     - bias_startup at every corner, pytest cases on a reference that stays dark.
   * - 3
     - T2 and T3 mismatch steers an offset at intermediate gain that the offset loops cannot
       remove within the run, and that no check saw.
     - high
     - Held. Longer T2 and T3 reduced the offset but let edges feed through at minimum gain (design
       note 12, "Output offset at intermediate gain"). From power-down the offset loops start
       uncorrected. A fast phase after the bias came up (design note 26) stored data, and the
       chain loop now senses the detector's envelopes at one rate at all times (design note 33,
       "Offset cancellation on the detector's envelopes", and section 6).
     - offset_8mv_mc, offset_20mv_mc, ddj_8mv_mc, ddj_20mv_mc and amplitude_8mv_mc (project rows).
   * - 4
     - The detector's small-signal pole lies below the AGC crossover, so the phase margin cannot
       be met with a plain integrator.
     - high
     - Held. The integrator has a zero resistor in series with its capacitor, and the detector
       preamplifier takes the detector's 1/T out of the loop gain. agc_loop_200mv reads 58.3
       degrees at tt and ff_cold, and agc_loop_8mv 71.7 to 76.3 degrees at every corner (design
       note 15).
     - agc_loop_8mv and agc_loop_200mv at every corner.

3. Bench and record review
--------------------------

Two benches could pass a faulty circuit, and one recorded failure was missing from
``signoff/pending``. The table gives each case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With the drains of XM1 and XM2 in minga_offset swapped, the VGA offset loop has positive
       feedback, yet offset_loop printed pm_deg from the chain loop alone and the row was met.
     - medium
     - pm_deg is printed only when both loops are present, have negative feedback at 10 Hz and
       cross unity gain. Otherwise the deck prints a comment with the reason. The swap is kept as
       the planted fault offset_pair_swapped.
     - offset_loop at every corner (91.1 deg at tt). The fault is caught at all five corners by
       ``signoff run signoff/minga.toml --only faults``. The same swap in minga_offset_chain also
       withholds pm_deg (offset_loop at tt, on a copy).
   * - 2
     - gain_range held vc at 0.36 and 0.083 times vdd through 28 k, levels of an earlier
       integrator, and read the gain at 10 MHz only. The integrator rests about 50 mV above nhi
       at the top and about 0.13 V below nlo in overload, and through edge feedthrough the
       minimum gain at 625 MHz lies 25 to 35 dB above that at 10 MHz (gain_range, five corners).
     - medium
     - The bench drives minga_erramp into each clamp with vpk and vrp 0.2 V apart, and its vc
       drives the chain. range_db is the lower of the ranges at 10 MHz and 625 MHz. The maximum
       gain less the 28 dB needed at 8 mVpp is held to at least 6 dB (project row gain_headroom).
     - gain_range at every corner: range_db 46.0 to 50.2 dB and gain_headroom 8.8 to 16.2 dB
       (CI run). At the crossing ff at 85 C and 1.62 V gain_headroom reads 6.33 dB (make
       crossings).
   * - 3
     - The 10-sample Monte Carlo of agc_step at tt misses settle_up (494 ns) and overshoot_up
       (5.47 dB), and the down step of sample 8 never reaches 90 %, but signoff/pending did not
       list it.
     - medium
     - Listed as records:mc10 until the cause was found: the T2 and T3 mismatch offset changes
       with the gain after the step, and the envelope of 2|vout| read that offset with the
       pattern's local balance of ones and zeros. The envelope now fits the offset as a free term
       per eight bits (design note 28, "Loop measurement with a decaying offset"), and the rerun
       meets every row: settle_up at most 105.9 ns, overshoot_up at most 1.42 dB.
     - make mc10, recorded outside CI (README, recorded runs).

4. Review of the first cut
--------------------------

The first cut was read as netlists, its benches were rerun, and short simulations were made on
copies with stimuli and corners that the project did not use. The table gives each case that a
run showed, with the fix as built and the run that now covers it. Figures are from the schematic
of the loop blocks with the VGA and post amplifiers extracted, unless a note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With en raised after power-down, the unbiased detector preamplifier let the followers charge
       the hold capacitors to about 1.0 V, and acquisition took 650 to 940 ns. The benches never
       saw it, because they started with en high and emptied the hold capacitors by ``.ic``.
     - high
     - The detector and the integrator stay in reset until a copy of their own bias current has
       charged a small capacitor. The reset cuts the followers' supply. The bias mirrors were made
       four times faster (design note 16, "Start-up from enable").
     - acquire_8mv, acquire_20mv, acquire_200mv, agc_step and the agc_loop benches start with en
       low at the operating point and raise it at 2 ns, with no ``.ic``.
   * - 2
     - en low never reset vc: the PMOS reset switch sits at nhi, below its threshold at ss_cold.
       Re-enabling at ff_hot with 8 mVpp gave 94.6 mVpp at 0.6 us.
     - high
     - An NMOS switch resets vz to nhi. A recovery boost sources current onto the integrator
       output once vpk lies far below vrp, so vc also climbs back from any level.
     - reenable_8mv, rows reenable_amplitude and reenable_startup at every corner.
   * - 3
     - en low drew 0.55 mA beyond the ibias pin, with the reset devices fighting live followers.
     - medium
     - Nothing fights the pull-downs (item 1), and minga_bias grounds its outputs while en is low,
       so no block mirror holds its gate charge (design note 17, "Supply current with en low").
     - power_down_current (project row, at most 100 uA) from the transient of reenable_8mv.
   * - 4
     - pm_deg read the creep and the PRBS-7 ripple of the envelope, not the loop's overshoot.
     - medium
     - Segments of 3 us, the pattern's ripple divided out, reach judged against the expected 1 dB
       (design note 15, "AGC loop phase margin read from the pattern's ripple"). The envelope is
       fitted per eight bits with the output offset as a free term, so that the decaying offset
       the fast offset loops hand over leaves no ripple (design note 28, "Loop measurement with a
       decaying offset").
     - agc_loop_8mv and agc_loop_200mv at every corner, pytest cases with ripple, creep and a
       decaying offset.
   * - 5
     - The top of the vc range was dead (gain within 0.5 dB of its maximum from vc = 0.50 V up at
       tt), and 8 mVpp regulated on the knee at ff_hot.
     - medium
     - nhi moved from 0.33 to 0.28 vdd, near the knee, and the wider input pair raised the maximum
       gain by about 4 dB. vc still rests 50 to 75 mV above nhi (design note 19, "Top of the vc
       range"). The 8 mVpp loop settled 1.7 to 2.4 times slower than the 200 mVpp loop at four
       corners and 3.8 times slower at ff_hot (466 against 124 ns, 1 dB vref steps). By
       injection it crosses over 1.6 to 2.1 times lower at four corners and 3.0 times lower at
       ff_hot (0.98 against 2.94 MHz, section 7). Recorded attempts with a
       cross-coupled pair on the control split's loads brought ff_hot to 2.1 to 3.2 times, but
       each raised agc_step overshoot_up, to 2.14 dB at ss_hot for the strongest; with a
       stronger detector fast bleed or a faster split the overshoot stayed near 1.9 dB at
       ss_cold or grew. The pair is not built (design note 29, "AGC loop gain at 8 mVpp at the fast hot corner"). The spread
       is listed in signoff/pending as review:loop_speed.
     - gain_headroom (project row, at least 6 dB), agc_loop_8mv and agc_loop_200mv at every
       corner.
   * - 6
     - The VGA tail had 13 to 17 mV of margin at 0.95 V input common mode and carried 1.78 mA in
       place of 2 mA. The control split's tails and several detector and integrator mirrors ran
       off their stated currents at ss_cold.
     - medium
     - T1 and the tail widened, the tail diode's drain lowered by a resistor (design note 18, "VGA
       tail headroom"). The integrator's and the split's mirrors run at low current density. The
       comments now state the currents as simulated where they still differ at ss_cold.
     - amplitude and startup rows at 0.95 and 1.05 V common mode (amplitude_8mv_cm and the three
       others) at every corner.
   * - 7
     - Fast toggling data regulated 1.6 to 1.9 dB high at ss_cold, because the followers reach a
       run's peak only over several bits.
     - medium
     - Pattern benches added. The followers ran in strong inversion and loaded the preamplifier, so
       a short peak read low. They are now W = 8, L = 0.25, and toggling data regulates at 205.4 to
       225.6 mVpp (design notes 20, "Regulated amplitude with toggling data" and 27, "Regulated
       amplitude with toggling data, second attempt").
     - amplitude_toggle_8mv and amplitude_runs_8mv (project rows) at every corner.
   * - 8
     - At 200 mVpp a spike of the wrong sign came ahead of each crossing, and the minimum gain at
       625 MHz lay 25 to 35 dB above that at 10 MHz.
     - medium
     - gain_range reports the lower of the ranges at 10 and 625 MHz (section 3). The spike passes
       through T2's intrinsic drain-source transcapacitance, and in the drawn cell the coupling
       of the a1 and x strips cancels it. layout/core.py keeps those strips adjacent (design
       notes 23 and 24).
     - edge_peak_200mv (project row, at most 20 mV) at every corner on the extracted core, 1.1
       to 5.0 mV (CI run).

5. Model, records and datasheet
-------------------------------

The parts that bring the behavioural model were read against the specification before they were
built. The table gives each case that could make the model or its records wrong, with the part as
built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - A model whose parameters are typed in agrees with the circuit it was typed from, and goes on
       agreeing after the circuit changes.
     - high
     - model_agreement fits every parameter of model/minga_agc.va from block runs of the cells at
       the same corner (the split and VGA gain against vc, the chain's AC response at maximum gain,
       the PA3 and OUTBUF transfer, the detector's DC transfer and a stepped run of the detector
       alone with the integrator on it, and the integrator's current, impedance and clamps), then
       runs the model and the whole circuit on the same PRBS-7 from en rising.
     - model_agreement (locked row, at most 0.8 dB) at every corner. pytest cases recover known
       parameters from synthetic block runs and fail on missing or reversed ones.
   * - 2
     - A pure exponential follower law and a bleed read while the followers still conduct put the
       model's regulated level 0.74 dB under the circuit's at tt.
     - high
     - The detector run steps to no signal for the bleed and ends with PRBS-7, on which the
       follower is fitted, and the integrator's boosts are zero at balance (design note 30,
       "Regulated level of the model's detector").
     - model_agreement at every corner.
   * - 3
     - The model's chain swings about 10 V at start-up, and its offset high-pass stores the first
       bits of PRBS-15 as offset, so the 200 mVpp eyes fail DDJ for a reason the chain does not
       have.
     - medium
     - The soft limit stands ahead of the high-pass and the poles (design note 31, "Start-up swing
       inside the model").
     - make eyes (README, recorded runs).
   * - 4
     - A slip in the detector that moves a fitted figure of the model is caught by no row, because
       the model follows the slip and still agrees.
     - medium
     - detector_fit prints the decay of the hold capacitors as the model fits it, with a row of at
       least 0.3 V/us, the rate that empties a 20 dB fall's 45 mV within 150 ns. The planted fault
       hold_cap_decade_large draws both hold capacitors ten times too large.
     - detector_decay (project row) at every corner, and the fault, which CI plants.
   * - 5
     - Records too long for CI run on the model with parameters that nobody refits, so they drift
       from the circuit.
     - medium
     - make eyes and make sweep read the parameters that the bench model_params fits at tt, ss_cold
       and ff_hot from the current cells, and refit whenever the cells, the model or the fit
       change.
     - make eyes, make sweep (README, recorded runs).
   * - 6
     - A datasheet figure that does not say where it comes from cannot be checked against the runs.
     - low
     - doc/datasheet.rst marks every figure model, schematic or extracted and names its bench and
       corner or make target.
     - The datasheet's tables, written by make results from the CI report.
   * - 7
     - At vref = 250 mV acquisition took 513.6 ns at ss_cold, over the 498.4 ns of the start-up
       rows, because the overload boost was weakly driven with the preamplifier compressed.
     - medium
     - Three attempts on the integrator's overload boost are recorded: two broke overshoot_up,
       and the third met every PRBS-7 row but raised DDJ with PRBS-15 at 200 mVpp and ss_cold to
       0.156 UI through the fast offset phase (design note 32, "Acquisition at the top of the
       vref range"). With the offset cancellation of section 6 the third is kept, and
       acquire_vref250 reads 483.7 ns at ss_cold.
     - make vref250 (README, recorded runs).

6. Offset cancellation for any data and any sequence
----------------------------------------------------

The signed-off third cut was read as netlists and waveforms, with runs on copies, and the fast
offset phase of design note 26 failed for data of low-frequency content and for data after an
idle line. The changed plan, in which the chain loop senses the detector's envelopes, was then read
by a reviewer who had only the specification and the plan, and who worked five faults by hand.
Both sets are in the table below, the review's as items 8 to 12. The design as built is described
in design note 33, "Offset cancellation on the detector's envelopes". Figures of signoff sim runs
are at tt on the extracted core unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - Data present during the fast phase was stored as offset, because a loop with a 40 ns time
       constant follows the running disparity. PRBS-15 at 8 mVpp and ss_cold sat 41 mV off centre
       with 0.145 UI of DDJ, and at 200 mVpp read 19 mV at tt (21.5 mV in acquire_prbs15_200mv).
     - high
     - The chain loop senses pkp - pkn, the midpoint of the detector's top and bottom envelopes,
       and runs at one rate at all times. The timers are gone from both offset cells.
       acquire_prbs15_200mv reads 2.5 mV and 0.020 UI.
     - acquire_prbs15_8mv and acquire_prbs15_200mv (project rows on amplitude, acquisition, DDJ
       and offset) at every corner, and offset and DDJ of acquire_prbs15_200mv in the 10-sample
       Monte Carlo.
   * - 2
     - Data after a 1 us idle line met only the 1 kHz loops, and the offset of the gain change
       stayed (PRBS-7 at 20 mVpp, three Monte Carlo samples: 7.2, 36.6 and 8.9 mV, DDJ up to
       0.124 UI).
     - high
     - The chain loop runs at idle as with data, and the VGA loop takes up the offset ahead of
       the split within the idle line (item 10). The 10-sample Monte Carlo reads 0.33 to 4.68 mV.
     - idle_then_20mv and idle_then_200mv (project rows) at every corner, and offset and DDJ of
       idle_then_20mv in the 10-sample Monte Carlo.
   * - 3
     - The hand-over from the fast to the slow loops ended at 385 to 535 ns, inside the window of
       the 0.6 us benches at ss_cold, while the README said about 300 ns.
     - medium
     - There is no hand-over. The only timed event is the release of the chain loop's integrator
       after power-up, read from its gate at 110.9 to 131.3 ns after en at the five corners
       (a copy of acquire_200mv), well before the window.
     - The acquisition rows at every corner.
   * - 4
     - agc_step never checked that a segment's final was the regulated level. A 2 us recovery
       read settle_up 80.9 ns and settle_down 306.4 ns, passing all four rows.
     - medium
     - step() withholds a segment's figures, with the reason, unless its final lies within 1 dB
       of the level held before the step up. The 20 mVpp segments were lengthened (steps at 0.85
       and 1.35 us, end 2.05 us), so that settle_down reads within 1 ns against either
       reference at every corner. agc_step also prints the offset after each segment.
     - pytest cases with 2 us and 5 us recoveries that must be withheld, offset_step_up and
       offset_step_down (project rows) at every corner.
   * - 5
     - Five wrong edits of measure.py passed every test: an unsettled acquisition read as 0 ns,
       acquisition capped at 498 ns, the settling band doubled, crossings before the window
       counted in DDJ, and MIN_CROSSINGS at 3.
     - medium
     - A known-answer case for each, applied to a copy of the file: the still-rising and the
       never-settling acquisitions, an acquisition at 576.2 ns, a first-order loop response whose
       5 % settling lies between the two bands, a disturbance just before the DDJ window, and a
       record with 10 crossings in its window.
     - pytest.
   * - 6
     - Rows of this table quoted figures that later runs had moved (acquire_vref250 at ss_cold,
       agc_loop_8mv at ff_hot, amplitude_8mv_mc).
     - low
     - Sections 1 and 2 were read against the latest runs and corrected.
     - This table.
   * - 7
     - ``make`` on a fresh clone simulated the extracted core before anything had built it, and
       every row read no file build/merged/minga_vga.spice.
     - medium
     - The Makefile sets the layout and extraction files before the rules that need them, so the
       default target builds layout, extraction and merge first.
     - ``make`` in a fresh clone with an empty HOME.
   * - 8
     - The plan's transconductor and capacitor put the chain loop's unity gain near 300 MHz.
     - high
     - The pair is degenerated to about 60 uS and the correction pair to about 0.4 mS, with
       3.2 pF. offset_loop reads 2.0 to 5.5 MHz and 68.3 to 83.7 degrees at the corners, and at
       least 55.9 degrees in the 10-sample Monte Carlo. With data the loop is about three times
       slower, so its margin there is larger.
     - offset_loop (locked row, at least 45 degrees) at every corner.
   * - 9
     - Holding f at a dark reference starts the loop with a full correction, and a capacitor
       returned to vss leaves f behind fr as the bias rises.
     - high
     - The integrator is returned to fr, and a transmission gate holds f at fr until about 100 ns
       after the bias comes up, when the hold capacitors have charged (design note 33, items 1
       and 5).
     - acquire_8mv, acquire_20mv and acquire_200mv from power-down at every corner and in the
       Monte Carlo, reenable_8mv at every corner.
   * - 10
     - After an idle line the chain loop holds the VGA's offset times PA1's gain, which becomes an
       output offset when the gain falls (1.5 sigma: about 200 mV).
     - high
     - The VGA loop's filter resistors are 70 k, for a unity gain near 0.7 MHz, so it takes up
       the VGA's offset at xp within the idle line, where the correction scales with the gain.
       Before the change, one of ten samples of idle_then_20mv read 48.3 mVpp and 0.648 UI.
     - idle_then_20mv in the 10-sample Monte Carlo.
   * - 11
     - The correction range of plus or minus 54 mV at a2 is under 3 sigma of the offset it
       must carry.
     - medium
     - The VGA loop now carries the VGA's offset, so the chain loop carries the post amplifiers'
       offsets only once it has settled. The degenerated correction pair steers its two 100 uA
       tails symmetrically about balance.
     - offset_mc and offset_min_gain_mc (40 samples at 1.62 V), 0.09 to 5.08 mV at the last run.
   * - 12
     - PRBS-15 has a sparse stretch after its seed that a weak-inversion follower reads as
       offset, and the acquisition benches see it during acquisition only.
     - medium
     - acquire_prbs15_late_8mv begins PRBS-15 1250 bits before its seed, so the stretch (79 ones
       in 250 bits) lies in the window. Every corner meets 15 mV (8.9 to 14.0 mV), and the
       10-sample Monte Carlo at tt reads 7.4 to 18.1 mV. Three attempts are recorded in design
       note 33, item 6.
     - acquire_prbs15_late_8mv rows at every corner and in the Monte Carlo. With the chain
       loop's reference and mirror of design note 39 the Monte Carlo reads 7.5 to 14.9 mV and the
       row is met (CI run at f8ecd90).

7. Loop measurement, supply, noise, headroom and extraction
-----------------------------------------------------------

The offset-cancelled design was read again for how its loop margin is measured, for its
sensitivity to the supply, its noise, the headroom of its current sources and the loose ends of
its extraction, with runs on copies. The findings are below. Figures of signoff sim runs are on
the extracted core unless a corner or netlist is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - The AGC loop's margin was mapped from the overshoot of a 1 dB vref step. Every response
       without overshoot read 76.3 degrees, and a creep that carries part of the step hides a
       fast underdamped part.
     - medium
     - Loop gain measured by series injection at vc while the loop regulates on PRBS-7, six or
       seven tones in a window of whole PRBS-7 periods, pm_deg at the interpolated crossover and
       crossover_mhz beside it, withheld outside the tones or without regulation (design note 36).
       76.6 to 87.3 degrees, crossovers 0.98 to 4.81 MHz.
     - agc_loop_8mv and agc_loop_200mv at every corner, pytest cases on known loops (margin,
       poles, a low margin behind a creep, crossover outside the tones, no regulation, a loaded
       split, a window of part periods).
   * - 2
     - The 7.2 us step records of the agc_loop benches were the largest CPU cost of CI.
     - medium
     - The injection runs last 4.66 us at 8 mVpp and 3.44 us at 200 mVpp. The run-seconds of every
       bench are tabled in the README from each CI run.
     - README section 3, the CI run.
   * - 3
     - Supply noise above the loop's crossover moved the regulated amplitude through the control
       split's midpoint, 0.67 dB per 10 mV at mid gain and tt.
     - medium
     - The midpoint reaches the split through 200 k and 10 pF, held against vss above 70 kHz.
       At most 0.147 dB per 10 mV at every corner and both places of vc (design note 37).
     - supply_gain_max and supply_gain_mid (project rows, at most 0.2 dB per 10 mV) at every
       corner, figure 5 of the datasheet.
   * - 4
     - The datasheet gave no noise figure.
     - low
     - Noise bench at maximum gain and at the 8 mVpp gain, with a check that the poly resistors
       make their thermal noise and the solver named, because KLU stops .noise (design note 35).
       3.38 nV/√Hz and Q 11.6 at worst (ss_hot).
     - noise_density_100m (at most 10 nV/√Hz) and noise_q_8mv (at least 9.95) at every corner,
       pytest cases for noise_share.py.
   * - 5
     - The README's pin table carried results, and the design notes read in places as a log.
     - low
     - Pins reduced to their function, with the rows that hold each range named under the
       results. The notes rewritten to the design as built, its reason and its failed attempts.
     - Read against the runs named in each note.
   * - 6
     - The 10-sample Monte Carlo of agc_step reads overshoot_up of 0.26 to 3.29 dB at tt, four
       samples over 2 dB, while every corner meets the row.
     - medium
     - Not repaired. Three attempts on the overload boost are recorded (design note 34).
     - make mc10, listed in signoff/pending as records:mc10_overshoot.
   * - 7
     - The merged extraction counted the diffusion of every net with a dummy twice and moved the
       ss threshold by summed width, so the chain benches read a netlist unlike the layout at the
       corners. The input wiring coupled inp and inn unequally to the drains, tail and vc2, by up
       to 5.4 fF.
     - medium
     - Each drawn junction counted once, fingers merged as m instances of one finger, input gates
       with bars and tracks on both sides of their rows, VGA drain tracks between vss tracks
       (design note 38). Merged and unmerged extraction read the same ac_maxgain at tt and
       ss_hot.
     - pytest test_merge_fingers.py, the coupling table that make extract prints, ac_maxgain on
       merged and unmerged extraction, signoff run of minga_vga.toml and minga_post.toml.
   * - 8
     - At ss_cold with the inputs at 0.95 V the preamplifier tails had 37 mV between VDS and
       VDSAT, the V-I tail 7 mV, the fast-bleed tails 45 mV and the recovery tail 34 mV. The
       chain-loop correction tails had -6.5 mV at ff_hot and the buffer tail 37 mV at ss_hot.
     - low
     - Chain-loop reference at 9.5 k with its mirror resized, detector and buffer tail mirrors at
       half current density from 50 uA, V-I pair at L = 1, fast-bleed and recovery pairs at
       L = 0.25 (design note 39). The least margin at ss_cold and 0.95 V went from 7.2 to
       65.6 mV. The control split's tails and the limiter's idle sink XMK are printed apart. The
       VGA tail keeps 48.8 mV at ss_hot and 0.95 V and is listed in signoff/pending as
       minga:spec:headroom_cm.
     - headroom and headroom_cm (project rows, at least 50 mV) at every corner.

   * - 9
     - The documents overstated the runs: en high at power-up, offset removal on every die,
       overshoot_up at any step place, an unbuilt model.
     - medium
     - en held low 10 us after power-up; claims narrowed to the runs.
     - Read against each section's named runs.
