Minga design notes
==================

Each note records a failure met while bringing the circuit up, its cause and the fix as built.
Figures are from the schematic, with the bench and corner named. Runs were made with
``signoff sim signoff/minga.toml BENCH --corner CORNER``.

1. Top clamp on vc could not be a PMOS
--------------------------------------

The top limit of vc is an NMOS pass device (XMLP) in the integrator output. Its gate is set one Vgs
above nhi by an equal diode-connected replica (XMLD). The limiter needs a small idle sink (XMK),
without which vc would rest one threshold above nhi. That sink starves once vz nears the threshold
of its devices, and vc then rests 50 to 75 mV above nhi (note 19).

The first integrator clamped vc with a PMOS follower from a divider tap. The device never turned on
inside the supply at ss_cold, because the tap sits near 0.33 vdd and a pfet_01v8 needs a source-gate
voltage of 1.0 to 1.13 V at the clamp current.

2. Clamp levels shifted by the resistor heads
---------------------------------------------

The ratios of the clamp string are computed with the heads of the resistors included (nhi at
0.33 vdd with sections of length 39.4, 13.7 and 4.26). The string was first sized from the resistor
bodies alone, and the head resistance of each res_high_po section then moved nlo and nhi by several
percent of vdd.

3. Clamp through the zero resistor
----------------------------------

Both clamps act on vz, the node between the integrator's zero resistor and its capacitor. When the
bottom clamp acted on vc itself, the slew current through the zero resistor (3.3 k) added its drop
to the clamped level while slewing. The clamp then held the wrong node.

4. Systematic offset of the error amplifier at low vc
-----------------------------------------------------

The mirror of the error amplifier is W = 40, L = 2, with PMOS cascodes on the pair (gates at vss).
With short NMOS mirror devices, the output-side mirror device entered triode when vc was low
(200 mVpp input). The amplifier's systematic offset then moved the regulated amplitude.

5. Detector gain near one eleventh
----------------------------------

The vref/4 shift is injected as a current into the replica's gate node (V-I converter with 40 k),
because a shift added at the replica's source would not see the same body effect. The replica
current (XMRB) then sets the regulated amplitude. Its width is calibrated at tt, and the calibration
is steep (W = 3.24 gave about 220 mVpp and W = 3.5 about 160 mVpp in acquire_8mv).

A source follower with a bleed current settles at the log-mean-exp of its gate voltage over many
bits, and the body effect reduces it further. At 200 mVpp differential each pin moves only 50 mV
either way. vpk therefore rises by about 9 mV between zero input and the target (offset bench, tt,
1.62 V).

6. Undershoot after the rising step
-----------------------------------

A fast bleed path (XMQ devices) mirrors the excess of vpk over vrp beyond a fixed threshold onto
both hold capacitors. It adds nothing near balance. The hold capacitors were reduced to 1.2 pF, and
the integrator capacitor was set to 11 pF.

With a bleed of 0.3 to 0.5 V/us the detector stayed above vrp for well over 100 ns after the output
left the OUTBUF ceiling. The integrator then cut far too much gain (agc_step).

7. AGC loop phase margin at the cold corners
--------------------------------------------

The loop gain rises roughly as 1/T, because both the steering slope of T2 and T3 in weak inversion
and the detector's log-mean-exp gain scale with the thermal voltage. The detector preamplifier of
note 14 removed the detector's share of the 1/T dependence. With it, agc_loop_200mv reads at least
50.3 degrees at every corner.

Before the preamplifier, agc_loop_200mv read 51 to 69 degrees at tt and the hot corners but
32.3 degrees at ss_cold and 32.6 degrees at ff_cold (signoff run, schematic). The first three
attempts recorded did not bring the cold corners to 45 degrees:

* the zero resistor at 1.65 k and at 6.6 k in place of 3.3 k
* the hold capacitors at 1.8 pF
* the integrator capacitor from 3.7 to 11 pF, and source degeneration of the error amplifier

A fourth attempt enlarged the detector. Followers, bleed and replica devices at four times the area
(W = 8, L = 4) gave 40 degrees at ss_cold and 36 degrees at ff_cold (five-corner signoff sim run).
The regulated amplitude at ff_hot, however, fell to 167 mVpp (acquire_200mv), under the 168.27 mVpp
limit. This change was therefore not kept.

A fifth attempt fed the integrator tail from the constant-gm reference, whose current falls by a
quarter at ss_cold. ss_cold rose to 39.4 degrees, but ff_cold stayed at 32.6 degrees, because the
constant-gm current at ff_cold equals the typical one (agc_loop_200mv at five corners). It was not
kept.

8. Input pair headroom at 1.0 V common mode
-------------------------------------------

T1 was widened to W = 100 (gm/ID near 13) and the tail mirror to W = 200, L = 0.5. At the 1.0 V
input common mode, a gm/ID of 10 in T1 had left the tail node under 0.15 V at ss_cold and the tail
mirror in triode. Note 18 takes both further. The sizing script flags every such departure from its
own sizes.

9. Control slope too steep
--------------------------

T2 and T3 were widened to W = 120, and the control split was degenerated (4 k between the PMOS
sources). With narrow T2 and T3 the gain had changed too fast with vc, and the loop's crossover at
8 mVpp lay above the budget.

10. Offset loops too weak at low gain
-------------------------------------

Both loops now have a resistively loaded sense stage with large-area input devices ahead of the
filter (gain about 9). It raises the DC loop gain to 15 (VGA loop) and 34 (chain loop) at tt. The
high-pass corner of the loops is at most 55 kHz and their phase margin at least 89 degrees at every
corner (offset_loop).

A single transconductor after the low-pass filter gave too little DC loop gain. The output offset at
the minimum-gain end then reached 41.8 mV in the 40-sample Monte Carlo at 1.62 V (sample 14, offset
bench, CI run of that version).

11. VGA output common-mode excursion
------------------------------------

The VGA output common mode moves by 360 mV at ss_hot and 377 mV at ff_hot across the vc range
(gain_range, vga_cm_excursion_mv), over the 350 mV that the plan budgeted. The excess is accepted
and printed, because PA1 keeps at least 296 mV of saturation margin at both ends of vc at every
corner (pa1_margin row).

12. Output offset at intermediate gain
--------------------------------------

Mismatch between T2 and T3 steers a differential current at intermediate gain. The offset loops
(corner under 100 kHz) cannot remove it within the 0.6 us run. In acquire_8mv at tt, sample 8 of the
10-sample Monte Carlo, vc settles at 0.34 V and the output carries about 75 mV of offset. The eye
then has no zero crossing, and DDJ gives no value.

Two attempts were recorded:

* T2 and T3 at L = 0.45 (three times the area). The offset halved, but at 200 mVpp and minimum gain
  the edges fed through T2 as 270 mV spikes, and acquire_200mv regulated to 133 mVpp at tt.
* T2 and T3 at L = 0.25. Every sample then had zero crossings, but sample 8 still read 0.43 UI, and
  the edge spikes cut the 200 mVpp amplitude to 188 mVpp at tt. This change was not kept.

The MC rows ddj_8mv_mc and ddj_20mv_mc stay in signoff/pending.

13. AGC resting below maximum gain at zero input
------------------------------------------------

The detector moves only about 9 mV between zero input and the target (note 5). The mismatch of the
followers, the bleed mirrors and the error amplifier can then make the loop regulate at zero input.
The preamplifier of note 14 fixed this.

Before the preamplifier, the followers were enlarged to W = 4, L = 2, with the bleed and replica
devices scaled with them. This reduced the failures from 6 of 40 to 2 of 40. In the 40-sample Monte
Carlo at 1.62 V (offset bench), samples 2 and 27 then rested 36 to 52 mV below the top of the vc
swing, and the bench gave no vos_mv for them. A further doubling of every detector device (note 7,
fourth attempt) left the same two samples failing.

14. Preamplifier ahead of the peak detector
-------------------------------------------

A differential preamplifier sits between the output pins and the followers. It was added because
notes 5, 7 and 13 share one cause, which is that the followers see only 50 mV either way at each
pin. The preamplifier is an NMOS pair (W = 50, L = 0.25) with a 460 uA tail, 1.5 k loads and an
8.8 k shunt between its outputs. Its gain is 3.0 to 3.6 over the corners. Most of its load drop is
taken in a 380 ohm resistor shared with an identical replica preamplifier. This keeps vrp near
0.27 V at ss_cold, and the error amplifier keeps its headroom. The replica is driven at cm +
vref/4 and cm - vref/4 (equal currents into hp and out of hn), and its follower sits on the high
output at about twice the bleed. With zero input, vrp now stands 100 mV above vpk at tt (11 mV
before). The replica current was trimmed to 5.7 uA for 200 mVpp at tt.

The detector gain rose about fourfold, and the error amplifier was rebuilt around it:

* The input pair runs at 8 uA a side with 12 k between its split tails. This gives 0.058 mS at tt
  (0.37 mS before), which varies by under 20 % over the corners.
* An overload boost mirrors the excess of the vrp side over 1.5 times the vpk side onto vo. The
  preamplifier compresses about 60 mV above balance. Without the boost vc fell at only 0.8 V/us, and
  acquire_200mv had not settled at 0.6 us at tt (272.5 mVpp).
* The idle sink of the top limiter (XMK) is steered by vz against nhi. Left on, its 1.25 uA read as
  a 24 mV offset through the degenerated pair.
* The zero resistor is 1.65 k. With 3.3 k and 8.3 k of degeneration, agc_loop_200mv read 15 deg at
  tt and 14 deg at ff_cold, and 6.6 k gave 8 deg at tt.

The fast bleed has 3 k between split tails, which puts its threshold near 30 mV. The mirrors of the
vref converter are W = 8, L = 2. They were first made L = 4 for matching, but at ss_cold they lost
headroom. fb then settled at 0.172 V in place of 0.2 V, and acquire_8mv gave 183.6 mVpp.

Three further variants were recorded:

* A degenerated (split-tail) preamplifier, linear to three times the target, let acquire_200mv
  undershoot to about 40 mVpp after the cut at tt. agc_loop_200mv gave 19 deg at tt.
* With three times the bleed current, vpk rose only 34 mV above vrp in overload, and acquisition at
  200 mVpp had not finished at 0.6 us (ss_cold).
* A boost with a fixed threshold current moved its onset from 35 mV at tt to 95 mV at ss_cold as the
  tail lost headroom. The threshold is therefore a ratio.

The results below are from the schematic at the five corners (signoff sim, benches as named).

+----------------------------------+------------------+-------------------------------------------+
| row                              | before           | with the preamplifier                     |
+==================================+==================+===========================================+
| amplitude_8mv, _20mv, _200mv     | 172.6 to 227.0   | 192.5 (ff_hot, 20 mVpp) to 216.7 (ss_hot, |
|                                  |                  | 200 mVpp)                                 |
+----------------------------------+------------------+-------------------------------------------+
| startup_8mv, startup_200mv       | up to 461 ns     | up to 416 ns (ss_cold, 200 mVpp)          |
+----------------------------------+------------------+-------------------------------------------+
| agc_loop_200mv                   | 32.3 (ss_cold)   | 50.3 (ff_cold) to 67.9 (ff_hot)           |
+----------------------------------+------------------+-------------------------------------------+
| agc_loop_8mv                     | 57.6 (ss_cold)   | 53.7 (ss_cold) to 65.9, no value at       |
|                                  |                  | ss_hot (down step) and ff_hot             |
+----------------------------------+------------------+-------------------------------------------+
| offset_mc, 40 samples at 1.62 V  | 2 give no value  | all 40 give a value, at most 7.6 mV       |
+----------------------------------+------------------+-------------------------------------------+
| amplitude_8mv_mc, 10 samples     | 101.6 to 237.3,  | 184.0 to 260.6 (sample 8)                 |
|                                  | sample 8 no value|                                           |
+----------------------------------+------------------+-------------------------------------------+

At ss_hot and ff_hot with 8 mVpp the loop is too slow. The VGA slope is flattest there. After the
1 dB step vc moves about 5 mV in 150 ns, and the response stays under half the step. Raising the
transconductance by 1.4 times (8 k) and by 1.6 times (5 k with a 1.04 k zero resistor) did not bring
ff_hot back. It took agc_loop_200mv at ff_cold down to 47.7 and 37.5 deg.

In the Monte Carlo of acquire_8mv, samples 1, 4, 5, 8 and 10 carry 16 to 82 mV of output offset
(note 12) and have not settled at 0.6 us. Sample 8 reads 260.6 mVpp, because with 82 mV of offset
one side of the preamplifier compresses and the summed peaks no longer cancel the offset. The other
nine samples lie within 184.0 to 225.6 mVpp.

The change is kept, and agc_loop_8mv at the hot corners stays in signoff/pending. A loop gain that
follows the VGA slope with vc is the likely fix.

The preamplifier compresses before the replica's level when vref is at the top of its range and the
devices are cold. acquire_vref250 parks at the OUTBUF ceiling at ss_cold (599.9 mVpp) and reads
453.9 mVpp at ff_cold. tt, ss_hot and ff_hot regulate at 248.6 to 275.2 mVpp (make vref250, and the
same bench at the other corners). A preamplifier with twice the linear range (pair W = 24,
L = 0.5 without the shunt) regulated at vref = 250 mV at every corner (247.6 to 268.2 mVpp). But
overshoot_up reached 4.8 to 11.9 dB, and agc_loop_200mv fell to 36.3 degrees at ff_cold, because the
fast bleed and the overload boost rely on the compression. It was not kept, and the vref range stays
open in signoff/pending.

15. AGC loop phase margin read from the pattern's ripple
--------------------------------------------------------

measure.py now divides the pattern's ripple out of the envelope before it reads the overshoot. The
ripple is folded by pattern position over the two periods before the step and over the last two
periods of the segment. The two templates are blended in time, because the ripple drifts by a few
tenths of a millivolt over 3 us as the offset loops move. The final value is the mean of those last
two periods. A response is read only if it reaches 90 % of the expected 1 dB change and settles
within 5 % of it in a fifth of its segment. What is left of the ripple in the second half of the
segment is taken off the excursion. A monotonic response therefore reads 76.3 deg.

Before this change, agc_loop_8mv read 56.2 deg at tt although its response never overshoots. The
8-bit envelope carries a ripple of about ±2 mV that repeats with the PRBS-7 pattern (127 bits,
101.6 ns). The final value was taken 100 to 150 ns after each step, while the envelope was still
creeping (218.9 mVpp at 750 ns and 222.5 mVpp at 790 ns, against 225.8 mVpp for 1 dB). The excursion
that was read as overshoot was this creep and ripple. Run for 1.5 us after each step, the same
circuit settled fully, and the old reading still gave 62.7 and 69.0 deg (tt) from the ripple alone.
The missing values at ss_hot and ff_hot came from the 150 ns segments, which were too short for the
slower responses there.

The benches step vref at 1.2 us and 4.2 us and end at 7.2 us. The slowest case is 8 mVpp at ff_hot,
where acquisition ends near 1 us and the envelope settles in 530 ns after the step up. The benches
use 50 ps time steps. Against 20 ps steps at tt these moved the envelope by 0.2 mV and cut the CPU
time to 40 %. The results below are from the schematic (signoff sim, benches as named). Settling is
the time after which the envelope stays within 5 % of the step, up and down.

+----------------------------------+------------+------------------+-------------------+
| bench                            | corner     | pm_deg (up, down)| settling, ns      |
+==================================+============+==================+===================+
| agc_loop_8mv                     | tt         | 76.3 (76.3, 76.3)| 222, 201          |
+----------------------------------+------------+------------------+-------------------+
| agc_loop_8mv                     | ss_hot     | 76.3 (76.3, 76.3)| 269, 255          |
+----------------------------------+------------+------------------+-------------------+
| agc_loop_8mv                     | ff_hot     | 76.3 (76.3, 76.3)| 530, 501          |
+----------------------------------+------------+------------------+-------------------+
| agc_loop_8mv                     | ss_cold    | 76.3 (76.3, 76.3)| 193, 178          |
+----------------------------------+------------+------------------+-------------------+
| agc_loop_8mv                     | ff_cold    | 71.7 (73.0, 71.7)| 110, 99           |
+----------------------------------+------------+------------------+-------------------+
| agc_loop_200mv                   | tt         | 58.3 (58.3, 58.4)| 152, 149          |
+----------------------------------+------------+------------------+-------------------+
| agc_loop_200mv                   | ff_cold    | 58.3 (59.0, 58.3)| 118, 115          |
+----------------------------------+------------+------------------+-------------------+

At 8 mVpp the response overshoots only at ff_cold, by about 1 % of the step. agc_loop_8mv meets its
row at all five corners and has left signoff/pending. The 200 mVpp figures are about 1 deg lower at
tt and 8 deg higher at ff_cold than the earlier reading. agc_loop_200mv has not been rerun at
ss_hot, ss_cold and ff_hot since the change.

16. Start-up from enable
------------------------

The acquisition benches start from power-down (en low at the operating point, raised at 2 ns, no
``.ic``). Before this change they started with en high at the operating point and with the hold
capacitors emptied by ``.ic``. Started from power-down, the circuit showed three faults:

* The detector preamplifier stayed unbiased for the 55 to 60 ns that the bias took, and its outputs
  sat near vdd. The followers charged the hold capacitors to about 1.0 V. The loop therefore drove
  vc to its bottom, and acquisition took 650 to 940 ns.
* The PMOS reset switch of the integrator never conducted, because its source sits at nhi, below its
  threshold at ss_cold.
* The reset pull-downs fought the live followers while en was low.

The fixes as built are listed below.

* minga_peakdet holds its reset until a copy of its bias current (5 uA) has charged 50 fF on lv,
  which happens about 10 ns after the bias is live. The reset cuts the followers' drain supply
  (XMSW) and empties both hold capacitors. Nothing then fights the pull-downs.
* minga_erramp resets vz to nhi through an NMOS switch, with the same live detector on its own bias.
* The PMOS mirrors of minga_bias went from L = 2 to L = 1 at the same W/L. Their gate area had taken
  about 100 ns to slew after en rose. bias_startup now reads 24 to 47 ns over the five corners
  (102 to 179 ns before).
* The integrator's PMOS diode (XMPD) runs at a quarter of its former current density, and every
  mirror from it was scaled. The tails now sit near 0.1 V of Vdsat. With the faster bias, the
  acquisition at 200 mVpp had taken 465 ns at ss_cold, because the overload boost's tail (XMBT) had
  only 0.17 V of drain voltage there.
* A recovery boost mirrors the overload boost. Beyond four times the vrp side, the excess of the vpk
  side is sourced onto vo. vc therefore climbs back from any level.

acquire_200mv then reads 318 to 408 ns and acquire_8mv 225 to 315 ns from power-down at the five
corners (schematic, before the core was drawn). reenable_8mv regulates 200 mVpp, holds en low from
600 to 800 ns and re-enables with 8 mVpp applied. vc is back at nhi before en rises, and the
acquisition takes 230 to 272 ns from en rising at the five corners (schematic).

17. Supply current with en low
------------------------------

minga_bias grounds each of its outputs while en is low. Once the bias was cut, the block mirrors had
kept their gate charge for microseconds, and the output buffer alone still drew 0.17 mA 200 ns after
en fell (tt).

reenable_8mv prints idd_off_ua, the supply current over the last 50 ns of the 200 ns with en low,
without the ibias pin's own 100 uA. It reads 49 to 69 uA at the five corners (schematic). The rest
is the integrator's clamp divider (30 uA at tt), the control split's midpoint divider (9 uA) and the
vref converter. All of these stay on so that vc is held at nhi.

18. VGA tail headroom
---------------------

T1 in minga_vga is now W = 160 (gm/ID near 15), and the tail (XMT) is W = 480. A 7.6 k resistor
(XRB) between the gate and drain of XMT's diode brings the diode's Vds to 0.33 V at tt. The
saturation margin of XMT at 0.95 V is now 54 mV at ss_hot, 71 mV at ss_cold and 88 mV at tt and
ff_hot, and the tail carries 1.85 mA at tt (operating point of the chain at each corner, schematic).
The wider T1 also raised the chain's maximum gain by about 4 dB (41.8 dB at tt, 36.9 dB at ff_hot
with vc forced, schematic).

Before this change, XMT had 49 to 56 mV of saturation margin at 1.0 V input common mode, 13 to 17 mV
at 0.95 V and none at 0.9 V. Its diode ran at 0.81 V of Vds against 0.22 V for the tail, which left
the tail at 1.78 mA at tt in place of 2 mA.

19. Top of the vc range
-----------------------

nhi was moved from 0.33 to 0.28 vdd. This puts the rest level of vc near the knee of the gain curve
(vc = 0.59 V at tt against a knee near 0.5 V). gain_range reads the real rest level, and
gain_headroom holds the maximum gain at least 6 dB above the 28 dB that 8 mVpp needs.

Before the move, vc rested 49 to 55 mV above nhi at tt, in a part of the gain curve that lies within
0.5 dB of the maximum. Acquisition spent time there, and 8 mVpp at ff_hot regulated on the knee. The
rest level is set by the top limiter's idle sink (XMK). The tail of the sink falls into triode once
vz nears the threshold of its steering device. The pass device then carries 0.1 uA at ss_cold
against its diode's 1.7 uA (operating point at zero input, ss_cold). Pass and diode devices at
L = 1 in place of 0.15 did not move the rest level. The cause is therefore the sink and not
drain-induced barrier lowering.

The loop at 8 mVpp is still slower than at 200 mVpp where the gain curve is flat. agc_loop_8mv
settles in 191 ns at tt and 452 ns at ff_hot (extracted core), against about 150 ns for
agc_loop_200mv. At ff_hot the chain's maximum gain is 36.9 dB against 41.8 dB at tt (vc forced to
0.70 V, 10 MHz). The VGA gains 0.6 dB there, while each post amplifier loses 1.3 to 1.5 dB and the
output buffer 1.2 dB. The constant-gm reference gives the post amplifiers 37 % more current at
ff_hot. The gm of their L = 0.15 pairs, however, rises by only 7 % (gm/ID falls from 10.7 to 8.4),
and their output conductance nearly doubles. 8 mVpp then regulates near a balanced split, where the
chain's slope is 104 dB/V against 340 dB/V at the 200 mVpp level. Restoring the whole 5 dB would
raise it only to about 150 dB/V (chain with vc forced, ff_hot). Note 29 records the attempts to
raise the split's own slope near balance instead.

20. Regulated amplitude with toggling data
------------------------------------------

With 1010 toggling data at 8 mVpp the output regulates at 257.1 mVpp at ss_cold and 234.2 mVpp at
tt. With runs of 15 equal bits between toggles it regulates at 203.7 and 200.3 mVpp
(acquire_toggle_8mv and acquire_runs_8mv, extracted core). The detector reads a toggle's peaks low.

A first attempt made the followers and the replica follower four times stronger (W = 16, L = 1 in
place of W = 4, L = 2), on the assumption that their attack was too slow. Toggling data then
regulated at 308.0 mVpp at ss_cold and 260.2 mVpp at tt, and the runs at 221.2 and 217.7 mVpp. The
change was therefore not kept. The larger follower gates load the preamplifier's 1.5 k outputs. This
points at the preamplifier's own pole (near the 625 MHz of a toggle) as the cause. Note 27 shows
that the followers' own law is the larger part.

21. Simulation cost of the drawn core
-------------------------------------

``make extract`` merges parallel fingers of the extraction (same terminals, model and length) into
one instance of one finger's width with m in parallel (note 38 gives why not nf and summed width).
It keeps every extracted capacitor. Magic extracts every finger as a device. This took the chain
from about 30 to 450 MOS instances, and each transient ran five to eight times slower (agc_step at
tt, 20 CPU minutes against 2.5). ac_maxgain reads 1216.1 MHz at tt and 990.6 MHz at ss_hot from the
merged netlist, against 1218 and 992 MHz from Magic's own.

The transient benches also moved from 20 ps to 50 ps steps. acquire_8mv and acquire_200mv at tt and
ss_cold moved by at most 0.3 % in amplitude and 0.003 UI in DDJ, at about a third of the CPU time.

bias_startup uses gear integration and reads 24 to 44 ns (tt, ss_cold, ff_hot). It had failed at
ss_cold after the bias outputs were grounded while disabled, because the trapezoidal steps rang by
about 6 uA in the block currents through the rest of each disabled interval.

22. Overshoot after the rising step
-----------------------------------

The recovery boost now uses a pair of W = 8, and the control split its former W = 40 pair. The
overload boost's threshold was raised from 1.5 to 1.75 times the vpk side. This brought overshoot_up
to at most 0.61 dB at ff_hot, ss_cold and ss_hot, and acquire_200mv to 315 to 416 ns there (agc_step
and acquire_200mv, extracted core).

After the start-up and clamp repairs, overshoot_up had read 2.10 dB at ff_hot (agc_step, signoff
run, extracted core), over its 2 dB limit. Two causes were found on copies at tt (schematic). The
recovery boost's first input pair (W = 80) loaded vpk and slowed the detector, which was worth about
0.6 dB. The control split's wider pair was worth about as much. Three other variants were run:

* A stronger fast bleed (W = 8 in place of 5) and the former control split with the former tails
  both left ff_hot at 2.09 dB.
* A threshold of 2 gave 0.30 dB but 440 ns at ss_cold.
* A boost of 0.75 times gave 1.78 dB at ff_hot.

23. Edge feedthrough at minimum gain
------------------------------------

At 200 mVpp, T2 carries 6 to 15 uA, and a spike of the wrong sign leads each output crossing by
about 0.2 UI. The output's largest excursion beyond its bit-centre level over the last 127 bits is
13.1 mV at tt and 27.7 mV at ss_cold (acquire_200mv, schematic, after the tail headroom change).

A first attempt neutralised T1's gate-drain capacitance with a MOS capacitor from each input to the
drain of the other side's device (nfet W = 80, L = 0.15, nf = 8, drain and source on xp or xn). The
excursion moved only to 12.3 mV at tt and 26.4 mV at ss_cold. T1's Cgd is thus not the main path,
and the change was not kept. Note 24 gives the path that matters.

24. Feedthrough through T2's drain-source capacitance
-----------------------------------------------------

T3 sets the impedance at xp and xn. They swing by 0.77 of the input (AC of the chain at vc = 0.26 V,
ss_cold, schematic), while T2 carries only 1.8 uA a side with gm2 = 63 uS. T2's gate capacitances
end on vc1, which carries common mode only, and pass no differential signal. The path is T2's
intrinsic drain-source transcapacitance, which in saturation draws current of the opposite sign to a
plain capacitor (BSIM4 cds, 9.8 fF for W = 120 at that bias). It cancels gm2 near 1 GHz. In a
transient of the chain at fixed vc, a1 first steps away from its new level by as much as the settled
step and then follows the slower T2 current. The post amplifiers pass both.

In the drawn cell the metal-1 strips over each T2 finger's drain and sources run side by side. They
couple 18.6 fF a side between a1p and xp (and a1n and xn). This real capacitance has the sign of the
main path and more than cancels cds. At fixed vc (0.26 V, ss_cold) the a1 peak is 6.3 mV with every
block a schematic, 3.2 mV with only minga_vga extracted and 6.3 mV with only minga_post extracted.
Capacitors of 10 fF and 18.6 fF from xp to a1p (and xn to a1n), added to the schematic chain, bring
it to 2.95 and 3.37 mV. They bring the output peak from 134.6 to 103.5 and 104.6 mV, against a
settled level near 100 mV. layout/core.py keeps the strips adjacent for this reason. Every bench
simulates the extraction, and schematic runs of acquire_200mv overstate the spike.

The project row edge_peak_200mv holds the largest excursion past the bit-centre level to 20 mV, 10 %
of the target, because the slicer sees it as eye closure. The extracted figures are below
(acquire_200mv, with the offset loops of note 26 and before the detector change of note 27).

+----------+---------+---------+---------+---------+---------+
| corner   | tt      | ss_cold | ss_hot  | ff_hot  | ff_cold |
+==========+=========+=========+=========+=========+=========+
| peak_mv  | 1.55    | 1.94    | 1.93    | 1.17    | 4.12    |
+----------+---------+---------+---------+---------+---------+

25. Offset loops from power-down
--------------------------------

Because the acquisition benches start from power-down, the filter capacitors of both offset loops
start empty. The loops (high-pass corner under 55 kHz, a time constant near 3 us) correct almost
nothing within the 0.6 us run. Every offset of the chain, not only the T2 and T3 split of note 12,
must then be removed during acquisition. The 10-sample Monte Carlo of acquire_8mv at tt read vos_mv
4.4 to 99.3 mV and DDJ up to 0.362 UI, and acquire_20mv 18.7 to 83.3 mV (the CI run before the
change of note 26, extracted VGA and post amplifiers).

26. Fast offset loops during acquisition
----------------------------------------

Each offset cell now shunts its filter resistors with a pfet (W = 2, L = 0.15, about 1 k) for about
300 ns after its own bias comes up. The filter time constant then falls from 5 M to the sense
stage's 32 k load against the same capacitor, and both loops settle with a time constant near 40 ns.
The timer runs from ib, because the cells have no enable. It contains:

* a ramp on 1.8 pF, charged by 3 uA copied from ib through long mirrors (W = 4, L = 4), which keep
  the shift of the trip under mismatch to a few nanoseconds
* two inverters, the first of which (XMC1) trips where the ramp reaches the bias diode's Vgs
* 0.2 pF on the switch gate, which makes the loop hand over to the slow filter over about 60 ns
* a dark detector (dk), a weak pull-up that XMDK overrides once ib is live, which holds the ramp and
  the switch gate at vss while the bias is dark

At an operating point with en high the timer has run out, and the offset, offset_loop and AC benches
see the slow loops as before.

Two earlier timers were run, both in acquire_8mv at tt. A first timer had 1.4 pF, 3 uA from a W = 1,
L = 1 mirror and 0.1 pF on the switch gate. It tripped 400 to 470 ns after enable in three Monte
Carlo samples and left 9.2 to 24.3 mV. With 1.25 pF the trip came at 300 ns, before the loops had
followed the end of acquisition (16.1 mV in sample 3).

While the switches conduct, the chain loop has less phase margin than the slow loop, because the
chain loop's sense input (100 k into its large pair) becomes the second pole. With the gates of the
switches tied to vss in a copy of the cells, offset_loop reads a chain-loop phase margin of
40.4 degrees at ss_cold, 46.6 at ff_cold, 50.1 at tt and ss_hot and 69.3 at ff_hot, with a high-pass
corner of 2.4 to 4.2 MHz (VGA loop 59.8 to 81.8 degrees). This lasts only for the fast phase, and
the acquisition rows below hold with it.

The loop stores the part of the data that it sees as it hands over. As a result, the offset depends
a little on the data's low-frequency content in that interval. The nominal offset at tt rose from
0.2 to 3.8 mV and DDJ from 0.0008 to 0.012 UI (acquire_8mv). With runs of 15 equal bits between
toggles the offset is 0.9 mV (acquire_runs_8mv, tt). The table below compares the 10-sample Monte
Carlo at tt before and after (signoff sim, extracted VGA and post amplifiers, before the detector
change of note 27).

+--------------------------------------+-------------------------+-------------------------+
| figure                               | slow loops only         | with the timer          |
+======================================+=========================+=========================+
| acquire_8mv vos_mv                   | 4.4 to 99.3             | 0.25 to 13.8            |
+--------------------------------------+-------------------------+-------------------------+
| acquire_8mv ddj_ui                   | up to 0.362             | up to 0.046             |
+--------------------------------------+-------------------------+-------------------------+
| acquire_8mv vout_mvpp                | 203.8 to 248.9          | 196.6 to 214.3          |
+--------------------------------------+-------------------------+-------------------------+
| acquire_20mv vos_mv                  | 18.7 to 83.3            | 0.34 to 8.6             |
+--------------------------------------+-------------------------+-------------------------+
| acquire_20mv ddj_ui                  | up to 0.335             | up to 0.027             |
+--------------------------------------+-------------------------+-------------------------+

The samples are not the same circuits before and after, because the added devices draw their own
mismatch and shift every later draw.

Read from the switch gates, the hand-over ended at 385 ns at ff_hot, 452 ns at tt and 535 ns at
ss_cold (10 to 90 % from 498 to 573 ns there), not at about 300 ns. At ss_cold it therefore lay
inside the window of every 0.6 us bench. The fast phase also stored data present while it ran and
left later data to the slow loops. It was removed with the change of note 33, and the figures above
no longer describe the cells.

27. Regulated amplitude with toggling data, second attempt
----------------------------------------------------------

The peak followers and the replica follower are now W = 8, L = 0.25. They stay near weak inversion
(36 mV from 5 to 12.5 uA at ss_cold) with a quarter of the gate area, and the preamplifier's
bandwidth rises to 3.0 GHz. They need about 60 mV less Vgs at ss_cold. XRT was therefore raised to
440 ohm to hold vrp near 0.28 V for the integrator's input pair, and the replica current was raised
to 9.0 uA at tt to hold PRBS-7 near 200 mVpp. The regulated level now depends more on the match
between the followers and XMR, whose gate area fell from 8 to 2 um2.

With 1010 data the detector had read the peaks low for two reasons, and the preamplifier's pole was
the smaller one. On the detector alone, driven with the chain's own output at ss_cold, a toggle
regulated at 259.9 mVpp and a run at 205.0 mVpp. At equal amplitude the preamplifier peak of a
toggle lay 5.6 mV below that of a run, and the follower drop was 20 mV larger. The followers (W = 4,
L = 2) ran in strong inversion and needed 73 mV more Vgs at ss_cold to go from 5 to 12.5 uA. A short
peak, which must deliver the bleed charge in a small part of the cycle, was therefore read well
below a flat top. Their gates were also most of the load on the 1.5 k outputs, and the
preamplifier's bandwidth was 1.80 GHz at ss_cold (AC of the detector alone). Longer chain runs
(1.6 us) settled at 257.6 mVpp at ss_cold for toggles, and the error is therefore a steady-state
one.

The table below gives the regulated amplitude in mVpp before and after (signoff sim, extracted VGA
and post amplifiers, before the offset-loop change of note 26).

+--------------------------------+---------+---------+---------+---------+---------+
| row                            | ss_cold | ss_hot  | tt      | ff_hot  | ff_cold |
+================================+=========+=========+=========+=========+=========+
| amplitude_toggle_8mv, before   | 267.3   | 254.1   | 236.7   | 231.7   | 225.2   |
+--------------------------------+---------+---------+---------+---------+---------+
| amplitude_toggle_8mv, after    | 225.6   | 223.4   | 213.6   | 207.6   | 205.4   |
+--------------------------------+---------+---------+---------+---------+---------+
| amplitude_runs_8mv, after      | 200.6   | 196.8   | 197.7   | 197.9   | 199.8   |
+--------------------------------+---------+---------+---------+---------+---------+
| amplitude_8mv, after           | 200.7   | 198.4   | 195.9   | 193.1   | 193.7   |
+--------------------------------+---------+---------+---------+---------+---------+

A toggle still reads about 12 % above a run at the slow corners. The rest comes from the exponential
law of the follower and was not sized away. Followers of W = 2, L = 1 and of W = 1, L = 0.5 raised
the bandwidth as well but left the ratio at 1.19. Removing the preamplifier's shunt resistor raised
the detector gain by 31 % but lost as much to bandwidth (detector alone, ss_cold).

28. Loop measurement with a decaying offset
-------------------------------------------

measure.py fits each run of eight bit centres by least squares as v = s (a + b t) + c, with s the
sign of each bit, t its place from the run's middle and c the offset, and takes 2a as the amplitude.
An offset, constant or decaying, then adds nothing however the run balances ones and zeros. An
amplitude that changes linearly across the run is read at its middle as before. pytest cases with a
decaying offset (6 mV over 1 us on a loop step, 30 mV over 3 us appearing with a 20 dB step) read
the same figures as without it, and fail with the envelope of 2|vout|.

With the fast offset loops of note 26, agc_loop_8mv and agc_loop_200mv printed no pm_deg at ff_cold,
because the up step appeared to settle in 637 and 1145 ns, more than a fifth of the 3 us segment.
The loop itself was not slow there. Averaged over whole pattern periods, the envelope of
agc_loop_200mv at ff_cold moves from 191.6 to 215.2 mVpp and lies within 0.1 % of its final value
200 ns after the step (loop.dat of the CI run). The offset loops hand over with a few mV of stored
offset, which the slow loops remove with their time constant of about 3 us (5.9 mV at 0.9 us and
2.8 mV at 4 us, agc_loop_8mv at ff_cold). The envelope was the running mean of 2|vout| at the bit
centres. An offset therefore added a ripple in step with the pattern's local balance of ones and
zeros, and a decaying offset changed that ripple during the segment. The ripple template, taken
before the step, then left a residual that the settling test read as an incomplete response. The fix
was therefore made in the envelope and not in the template.

Two other envelopes were tried, and neither was kept. A first attempt took the mean of the ones less
the mean of the zeros in each run. It removes the offset, but it reads the amplitude at the mean
place of the ones and the zeros, up to about one bit from the run's middle. The known steps of the
pytest cases then settled 0.6 to 0.9 ns off. A second attempt took the offset off each bit as the
mid-level of ones and zeros over a whole pattern period. The same cases missed by up to 12 ns,
because a 20 dB step within the period moves that mid-level.

The same post command rerun on the CI run's waveforms reads pm_deg 72.5 deg (8 mVpp) and 71.2 deg
(200 mVpp) at ff_cold, with the up step settling in 149 and 89 ns. At the other corners the figures
moved by at most 1.8 deg and 12 ns.

The same envelope serves the acquisition and step rows. The acquisition times of the CI run moved by
-68 to +3 ns with it (acquire_8mv sample 5 at tt from 416.5 to 348.5 ns, where the old envelope read
the offset's ripple as amplitude). agc_step moved by less than 2.5 ns at every corner. The 10-sample
Monte Carlo of agc_step at tt (make mc10) read settle_up up to 493 ns and overshoot_up up to 2.08 dB
with the old envelope, and now reads at most 105.9 ns and 1.42 dB. In its worst sample the output
carries about 30 mV of offset after the step (note 12), which the old envelope read as a slow
amplitude change.

29. AGC loop gain at 8 mVpp at the fast hot corner
--------------------------------------------------

After note 19, 8 mVpp at ff_hot still regulates near a balanced split, where the chain's dB slope
against vc is about a third of its slope at the 200 mVpp level. The loop settles in 466 ns there
against 124 ns at 200 mVpp (agc_loop_8mv and agc_loop_200mv at ff_hot, CI run, read with the
envelope of note 28). At the other corners the 8 mVpp loop is 1.7 to 2.4 times slower than the
200 mVpp loop. The post amplifiers lose about 5 dB at that corner (note 19), which no bias,
output-buffer or split setting restores. Both rows are met with 74 and 71 deg. What is open is the
3.8 to 1 spread of loop speed at ff_hot.

The attempts recorded each use a cross-coupled NMOS pair on the two loads of minga_ctrl. XMC1 is
W 8 L 0.5, and XMC2 is four times wider so that the boost peaks above balance. The pair is
degenerated by XRX, and each side is fed by its own tail from ib. Its negative resistance raises the
split's slope d(vc1 - vc2)/dvc near balance. The figures are signoff sim runs of the named benches
with the extracted core.

* XRX 13 k, tails W 0.6 L 2.5 (about 3 uA at tt). The split's steepest slope rose from 2.08 to
  2.43 V/V to 4.21 to 5.46 V/V over the five corners (a pair loop gain near 0.56). There was no
  hysteresis between up and down DC sweeps at any corner nor in 30 Monte Carlo samples at ff_cold
  and at ss_cold (steepest slope at most 6.19 V/V). agc_loop_8mv settled in 76 to 239 ns over the
  corners (239 ns at ff_hot against 113 ns at 200 mVpp, 2.1 to 1), with pm_deg 72.0 to 74.0 deg. But
  agc_step overshoot_up rose to 2.14 dB at ss_hot (at most 2 dB, 1.22 dB without the pair) and to
  1.88 dB at ss_cold. In the 10-sample Monte Carlo at tt it rose to 2.84 dB, over 2 dB in four
  samples.
* XRX 20 k and 26 k, same tails. overshoot_up at ss_hot read 2.29 and 2.46 dB. A wider window of
  weaker boost reaches further down the path that vc takes after a 20 dB step (0.31 to 0.25 V at
  ss_hot), and the longer XRX made it worse for that reason.
* Tails at L = 4 and L = 6 (about 0.6 and 0.4 times the current), XRX 13 k. overshoot_up at ss_hot
  read 1.81 and 1.67 dB (ss_cold 1.53 and 1.39 dB, tt 1.11 and 1.04 dB). But agc_loop_8mv at ff_hot
  then settled in 316 and 363 ns, 2.75 and 3.2 times the 200 mVpp loop.
* The first pair with a stronger fast bleed in the detector (its threshold sink at 10 uA in place of
  13 uA, its mirror onto the hold capacitors two or four times wider, or its tails 1.25 or 1.5 times
  wider). overshoot_up at ss_hot read 0.09 to 2.42 dB, but 1.88 to 1.95 dB at ss_cold in every case,
  where the fast bleed does not act. With the strongest bleed, settle_up at ss_hot rose to 267 ns.
* A faster split, its loads halved to 6 k and its fold mirrors doubled. Without the pair
  overshoot_up at ss_hot rose from 1.22 to 1.94 dB, and with the pair scaled to the new loads to
  3.28 dB. The split's own pole is part of what damps the 20 dB step.

The overshoot of the 20 dB step grows with how fast the gain can fall after it, through the pair's
current or the split's speed. The spread of loop speed at ff_hot shrinks with the same. No size
therefore met both. The pair is not built. A loop gain that follows the gain curve's slope would
need the split shaped to the VGA's law over the whole swing, or the post amplifiers' gain restored
at the fast hot corner. Neither is built, and the spread is listed in signoff/pending as loop-speed.

30. Regulated level of the model's detector
-------------------------------------------

The model's integrator boosts are now zero up to a fitted knee and rise as the square of a tanh
beyond it. The detector run now steps to no signal for the bleed and ends with 180 ns of PRBS-7 at
200 mVpp, and the follower's drop and slope are fitted with that part weighted as much as the rest
of the run. model_agreement then reads 0.06 to 0.58 dB over the five corners. The worst corner is
ss_hot, where the circuit regulates 200 mVpp input at 213.8 mVpp and 8 mVpp at 197.1 mVpp, a
dependence on level that the model does not carry.

The first model regulated at 179.3 mVpp at tt against 195.1 mVpp for the circuit (acquire_8mv,
extracted core), 0.74 dB apart. Two faults of the fit caused it. The integrator's overload and
recovery boosts were fitted as tanh steps, whose tails reached the balance point and sank 0.49 uA
there. This was about 9 mV of offset through the integrator's 52 uS. With the boosts changed, the
model read 201.3 mVpp, and 0.27 to 0.52 dB from the circuit over the five corners (model_agreement).

Run on the circuit's own regulated output, the model's detector read 4.4 mV above its replica where
the circuit balances 3.2 mV above. The follower law mattered next. The followers sit near weak
inversion, and a pure exponential law charges harder on brief peaks than the real devices do. The
bleed was also read from a step of 200 to 100 mVpp, during which the followers still conducted, and
it read 1.74 V/us at tt in place of 2.16 V/us.

31. Start-up swing inside the model
-----------------------------------

The model's soft limit now stands ahead of the high-pass and the poles, because the transistor chain
clips in every stage. No state of the model then swings further than the chain's own ceiling.

The first model limited only its output. At maximum gain after en rises, its chain poles swung about
10 V, and the offset loop's high-pass took in the imbalance of the first bits. PRBS-15 from its
all-ones seed starts with one 1 and 14 zeros. The 200 mVpp eyes therefore carried 16 to 65 mV of
offset that decayed through the whole window, and DDJ read 0.188 UI at tt and 0.254 UI at ss_cold
(make eyes).

32. Acquisition at the top of the vref range
--------------------------------------------

At vref = 250 mV acquisition took 513.6 ns at ss_cold (acquire_vref250, extracted core), over the
498.4 ns of the start-up rows. Three changes to minga_erramp were run, and none was kept.
The third was later kept with the offset cancellation of note 33 (see the end of that note).

The envelope of that run shows three phases:

* The output reaches the OUTBUF ceiling (597 mVpp) at about 90 ns. vpk rises past vrp near 100 ns
  but approaches its final level slowly, and vc first climbs from 0.455 to 0.477 V and turns only at
  145 ns.
* The output stays at the ceiling until 415 ns while vc falls at 0.65 V/us. vpk stands only 42 mV
  above vrp there (0.326 against 0.284 V), because the preamplifier is compressed and the replica
  sits high at this vref. The overload boost is therefore weakly driven. After the 20 dB step of
  agc_step at the same corner (vref = 200 mV) vc falls at 3.2 V/us.
* Once the output leaves the ceiling the error falls below the boost threshold, and the envelope
  creeps from 336 mVpp at 470 ns to 264 mVpp at 600 ns on the degenerated pair alone.

The 600 ns run ends inside the creep. The bench reads the final amplitude as the mean of the last
127 bits, 289.0 mVpp, while a copy of the run extended to 1.2 us settles at 252.0 mVpp. The 513.6 ns
is the last exit from the band about 289.0 mVpp. The 289.0 mVpp, the 7.0 mV of offset and the
26.4 mV edge peak of that run are figures of the creep and not of the regulated state. Both the slew
at the ceiling (about 270 ns) and the creep after it are set by the overload boost.

Each of the three changes was run on acquire_vref250 at ss_cold first and then on the benches named
at the five corners. The figures of the list are ``signoff sim`` runs with the extracted core.

1. Overload boost doubled (XMBo W = 4 in place of 2). acquire_vref250 read 418.2 ns at ss_cold and
   312.7 to 352.7 ns at the other corners, at 240.7 to 265.9 mVpp. acquire_200mv read 230.7 to
   309.6 ns and acquire_8mv 234.3 to 316.6 ns. After the step of agc_step, vc fell from 0.300 to
   0.237 V within 10 ns at ss_cold, and the envelope dipped to 54 mVpp. As a result, overshoot_up
   read 12.54 dB at ss_cold, 10.66 dB at ss_hot, 8.47 dB at tt, 4.04 dB at ff_cold and 2.51 dB at
   ff_hot. Not kept.
2. Integrator capacitor 8 pF in place of 11 pF (XCI W = L = 63). acquire_vref250 read 435.1 ns at
   ss_cold and 281.6 to 372.7 ns at the other corners, at 240.0 to 264.9 mVpp. overshoot_up read
   4.04 dB at ss_hot, 3.22 dB at tt and 2.83 dB at ss_cold. Not kept. The acquisition benches at
   8 and 200 mVpp were not run.
3. Boost threshold at 1.5 times the vpk side (XMBs W = 3) with the boost scaled to 0.75 of the
   excess (XMBo W = 1.5). At the ceiling vc falls at 0.68 V/us, nearly as before. The boost,
   however, stays on down to a smaller error, and the creep after the ceiling is shorter (307.8 mVpp
   at 460 ns against 383.3 mVpp). After the step of agc_step at ss_cold vc falls at 3.0 V/us. Every
   PRBS-7 row below is met at every corner. But a copy of acquire_200mv with PRBS-15 in place of
   PRBS-7 read 0.156 UI of DDJ and 38.7 mV of output offset at ss_cold (over the 0.15 UI and 15 mV
   of those rows), against 0.024 UI and 3.2 mV with the unchanged cells. The faster fall of the gain
   lets the offset loops' fast phase (note 26) take up more of PRBS-15's running disparity. The
   change is not kept. Runs of acquire_200mv and of PRBS-7 at 20 mVpp that start after 1 us of idle
   line met every figure with and without it (200.3 and 199.7 mVpp, 0.004 and 0.0006 UI at ss_cold).

Two further variants were run on copies of the cells with the same ss_cold decks. The threshold at
1.5 alone gave 417.6 ns on acquire_vref250 but 2.96 dB of overshoot_up on agc_step, where the
unchanged cells give 0.94 dB. A recovery boost at one half, one quarter and about one twentieth of
its current gave 513.6 to 514.5 ns, because the input pair alone winds vo up to 1.3 to 1.5 V before
the detector has charged.

The table below gives the figures of the third attempt at the five corners, with acquire_vref250
before the change for comparison.

+--------------------------------------+---------+---------+---------+---------+---------+
| figure                               | ss_cold | ss_hot  | tt      | ff_hot  | ff_cold |
+======================================+=========+=========+=========+=========+=========+
| acquire_vref250 acquire_ns, before   | 513.6   | 429.2   | 411.8   | 382.2   | 456.7   |
+--------------------------------------+---------+---------+---------+---------+---------+
| acquire_vref250 acquire_ns, after    | 486.5   | 365.1   | 408.3   | 324.4   | 428.7   |
+--------------------------------------+---------+---------+---------+---------+---------+
| acquire_vref250 vout_mvpp, after     | 270.8   | 267.6   | 248.8   | 243.6   | 243.2   |
+--------------------------------------+---------+---------+---------+---------+---------+
| acquire_8mv vout_mvpp                | 199.2   | 196.3   | 194.8   | 189.8   | 193.8   |
+--------------------------------------+---------+---------+---------+---------+---------+
| acquire_8mv acquire_ns               | 320.0   | 310.4   | 286.7   | 310.2   | 266.2   |
+--------------------------------------+---------+---------+---------+---------+---------+
| acquire_200mv vout_mvpp              | 200.4   | 213.6   | 197.6   | 194.5   | 191.7   |
+--------------------------------------+---------+---------+---------+---------+---------+
| acquire_200mv acquire_ns             | 358.6   | 328.4   | 314.5   | 270.8   | 301.7   |
+--------------------------------------+---------+---------+---------+---------+---------+
| agc_step settle_up_ns                | 95.5    | 39.0    | 83.7    | 47.8    | 76.5    |
+--------------------------------------+---------+---------+---------+---------+---------+
| agc_step overshoot_up_db             | 0.09    | 0.92    | 1.00    | 0.64    | 0.42    |
+--------------------------------------+---------+---------+---------+---------+---------+
| agc_step settle_down_ns              | 149.1   | 249.6   | 170.0   | 254.8   | 125.2   |
+--------------------------------------+---------+---------+---------+---------+---------+
| agc_step overshoot_down_db           | 0.24    | 0.25    | 0.12    | 0.06    | 0.04    |
+--------------------------------------+---------+---------+---------+---------+---------+

The input common-mode runs of acquire_8mv and acquire_200mv (0.95 and 1.05 V) moved by at most
0.4 mVpp and 1.1 ns from these. agc_loop_8mv and agc_loop_200mv read 72.4 to 74.8 deg and 70.2 to
73.0 deg over the five corners (signoff sim). acquire_vref250 at ss_cold cleared the 498.4 ns by
only 11.9 ns, and its 600 ns run still ended in the creep. The boost therefore stays as it was. The
disparity taken up by the fast offset phase is the same fault that the offset cancellation must
remove for PRBS-15 at every level. A boost change is worth trying again only once that fault is
gone.

33. Offset cancellation on the detector's envelopes
---------------------------------------------------

Neither offset loop has a timer or switches. The loops are built as follows.

* The chain loop (minga_offset_chain, placed in minga_agc) senses the detector's two hold
  capacitors. pkp holds the top of the preamplified output and pkn the top of its negative. The
  difference pkp - pkn is therefore the midpoint of the two envelopes times the preamplifier gain,
  and it does not depend on the ratio of ones to zeros. The loop runs at the same rate all the time
  and has no hand-over. A PMOS pair, degenerated and in weak inversion as in the integrator, drives
  an integrating capacitor returned to a reference fr. The difference f - fr steers a degenerated
  correction pair at a2.
* The VGA loop keeps its mean sense at a1 and its correction at xp and xn. Its filter resistors are
  70 k in place of 5 M, for a unity-gain frequency near 0.7 MHz (offset_loop). This lets it take up
  the VGA's offset within an idle line or an acquisition. A later change of gain leaves its
  correction in place, because the correction scales with the gain split as the VGA's own offset
  does.

The timer and the switches were removed from both cells because the fast phase of note 26 failed in
both directions. Data present while it ran was partly stored as offset (PRBS-15 at 200 mVpp read
21.5 mV at tt, acquire_prbs15_200mv). Data that arrived after the timer met only the 1 kHz loops,
which left the offset of the gain change (three Monte Carlo samples with a 1 us idle line, then
PRBS-7 at 20 mVpp, read 7.2, 36.6 and 8.9 mV at tt).

Because small-signal runs at idle see the detector follow a small signal linearly, the closed chain
loop gives the data path a high-pass corner of 2.3 to 5.9 MHz with 2 dB of peaking near 10 MHz
(ac_maxgain read 655.6 MHz at tt with it, against 1200.7 MHz without). Data carries no part of the
envelopes' midpoint. ac_maxgain, ac_curve, gain_range and the model's chain_ac therefore take the
data path with the chain loop held at its operating point and open at AC
(benches/harness/agc_forward.inc). offset_loop breaks the loop as before and reads it closed.

Six failures were met on the way, each in a run at tt unless named.

1. With the integrating capacitor at 1.25 pF and nothing holding f, the gate load on f left f 15 %
   behind fr as the bias came up, and the loop started with 50 mV on f - fr. With the detector still
   in reset, the pair's gates sit at vss, where its drains have no headroom, and it drove f a
   further 130 mV off balance. The output then carried 26 mV of offset at 240 ns (acquire_200mv,
   ff_hot). f is now held at fr by a transmission gate until about 100 ns after the bias comes up
   (110.9 to 131.3 ns after en at the five corners, read from the gate). By that time the hold
   capacitors are charged.
2. With data the preamplifier compresses at the peaks, and the loop runs about three times slower
   than at idle. With the capacitor at 4 pF the offset of the start-up transient decayed with a time
   constant near 500 ns at ff_hot, and acquire_200mv read 6.6 mV there. The capacitor is now 3.2 pF
   with the pair degenerated to about 60 uS. This gives a unity-gain frequency of 2.3 to 5.9 MHz at
   idle and a phase margin of at least 56 degrees in the 10-sample Monte Carlo at tt.
3. With the VGA loop at 1 kHz, the chain loop carried the VGA's offset times PA1's gain through an
   idle line. When data arrived and the gain fell, that correction became an output offset of
   200 mV, which the detector read as amplitude (idle_then_20mv, Monte Carlo sample 6 with
   48.3 mVpp, DDJ 0.648 UI and 16.3 mV). With the VGA loop at 140 k the sample read 183.8 to
   219.7 mVpp over the ten samples, and at 70 k the offsets after acquisition from power-down also
   fell.
4. With split tails and 75 k between them, the difference of the two tail currents flowed through
   the resistor and read as up to 7 mV of input offset. This offset counts about twice at the output
   with data. The offset at the operating point spread to 11.4 mV over 40 samples (offset at
   1.62 V). The tail is now shared, with 10 k in each source, and the same run reads at most 4.3 mV.
5. A mirror of W = 6, L = 16 charged its own gate from 6 uA for about 200 ns after power-up. The
   pair then drove f off balance through most of the overload phase, and acquire_20mv lost its
   crossings in two of ten samples. The mirror is now W = 1.5, L = 4, and the 10-sample Monte Carlo
   reads at most 7.5 mV at 8 mVpp and 5.8 mV at 20 mVpp.
6. The detector's followers run in weak inversion, and each holds its top low by n Vt ln(duty). A
   local excess of zeros therefore reads as offset. PRBS-15 begun 1250 bits before its seed puts the
   sparse stretch that follows the seed (79 ones in 250 bits) in the window
   (acquire_prbs15_late_8mv). Every corner meets 15 mV (8.9 to 14.0 mV), but the 10-sample Monte
   Carlo at tt reads 7.4 to 18.1 mV with two samples over. With the VGA loop at 1 kHz in a copy of
   the cells the nominal offset barely moved (10.8 against 12.2 mV at tt, 12.0 against 13.7 mV at
   ss_cold), which shows that the chain loop stores it. With the integrating capacitor at 6.4 pF the
   Monte Carlo read 0.7 to 14.6 mV, but the slower loop left 16.3 mV after acquisition at 8 mVpp in
   one sample of acquire_8mv. The capacitor stays at 3.2 pF. With the chain loop's reference and
   mirror of note 39 the Monte Carlo reads 7.5 to 14.9 mV and the row is met (CI run at
   f8ecd90).

The table below gives the 10-sample Monte Carlo at tt of the final cells (signoff sim, extracted VGA
and post amplifiers), with the 40-sample offset at 1.62 V.

+--------------------------------------+-------------------------+-------------------------+
| bench                                | vos_mv                  | ddj_ui                  |
+======================================+=========================+=========================+
| offset (40 samples, 1.62 V)          | 0.09 to 4.33            |                         |
+--------------------------------------+-------------------------+-------------------------+
| acquire_8mv                          | 0.73 to 7.47            | 0.011 to 0.030          |
+--------------------------------------+-------------------------+-------------------------+
| acquire_20mv                         | 0.003 to 5.77           | 0.011 to 0.025          |
+--------------------------------------+-------------------------+-------------------------+
| idle_then_20mv                       | 0.33 to 4.68            | 0.011 to 0.023          |
+--------------------------------------+-------------------------+-------------------------+

The third attempt of note 32 (overload boost at 1.5 times the vpk side, mirrored at 0.75) was run
again on the cells of note 33, because it had failed only through the fast offset phase. At ss_cold
acquire_vref250 read 483.7 ns and acquire_prbs15_200mv 2.79 mV and 0.029 UI. Over the five corners
acquire_vref250 read 240.9 to 269.6 mVpp and agc_step overshoot_up at most 1.25 dB (signoff sim,
extracted core). The change is kept.

34. Overshoot of the 20 dB step under mismatch
----------------------------------------------

At every corner agc_step reads at most 1.25 dB of overshoot_up. The 10-sample Monte Carlo at tt
(make mc10, extracted core, cells of note 33 with the boost of note 32), however, reads 0.26 to
3.29 dB, with four samples over the 2 dB of the row. The spread is listed in signoff/pending as
records:mc10_overshoot.

The excursion is a dip, not a peak. After the step the output stands at the OUTBUF ceiling, and the
overload boost pulls vc down by about 45 mV within 20 ns. The detector's hold still reads the
ceiling. vc therefore passes its final value, and the envelope falls below the regulated level for
about 40 ns (sample 8 reads 586, 155, 150 and then 197 mVpp at 11, 31, 51 and 71 ns after the step,
against 188 mVpp held). How deep it falls depends on where the regulated point lies on the gain
curve and on the offsets of the detector and the integrator, which mismatch moves.

Three attempts were run on copies of the cells with the same samples (signoff sim agc_step, 10 samples
at tt):

1. The overload boost of the cells before note 32 (threshold 1.75 times the vpk side, full mirror)
   read 0.06 to 4.10 dB. The boost's threshold is not the cause.
2. The boost's threshold mirror at four times the area (W and L doubled, same ratios) read 0.59 to
   3.63 dB. The mirror's own mismatch is not the cause either.
3. The boost's current onto the capacitor node vz instead of vo, so that it no longer steps vc
   through the zero resistor. overshoot_up read 6.95 dB with nominal devices and 4.56 to
   11.91 dB over the samples, because the boost's charge then stays on the capacitor after the
   error has passed. acquire_vref250 at ss_cold read 460.9 ns.

None is kept. The spread is listed in signoff/pending as records:mc10_overshoot.

35. Noise at maximum gain and at the 8 mVpp gain
------------------------------------------------

The noise testbench (benches/noise.sp) runs .noise on minga_agc_forward with the load of
ac_maxgain and one differential source, split into the two 50 ohm halves by noiseless controlled
sources about the 1.0 V common mode, so that ngspice refers the noise to the differential input.
With no input the loop rests at the top clamp, which the deck checks before it prints the
maximum-gain figures. For the gain that brings 8 mVpp to 200 mVpp, vc is then held through a
noiseless 1 ohm resistor and found by bisection where the gain at 10 MHz is 25 (within 0.001 dB
at every corner). Q at 8 mVpp is the 100 mV half amplitude of the output over the rms output
noise from 1 MHz to 10 GHz at that gain. The post command (py/minga/noise_share.py) reads both
runs' integrated noise per device and splits the output noise power among the device's poly
resistors, its MOS devices, the 100 ohm source and the load. It fails if the poly resistors or
the MOS devices give nothing, if a device of no known kind adds noise, or if the parts do not add
up to the total within 0.1 %.

The kit's res_high_po is a head and a body, each a plain ngspice resistor model, so ngspice gives
it the thermal noise of its resistance and no flicker noise. The deck checks this at each corner
on a VGA load (res_high_po_5p73, l = 4.5) fed 1 mA beside a plain 330 ohm resistor. Their noise
power per ohm agrees to 1.000 at the five corners, from 274.6 ohm at ff_cold to 381.8 ohm at
ss_hot. Any flicker noise of the poly is therefore left out, which matters little above the
1 MHz start of the band. The data path has no degeneration resistors, and the degenerated pairs
of the detector, the integrator and the chain offset loop add nothing at the output.

The shares of the output noise power are listed below (noise, signoff sim at each corner,
extracted core). The load gives under 0.03 % everywhere. At maximum gain the VGA input pair alone
gives 52 % at tt. At the 8 mVpp gain the stages after the gain split set the noise: at tt PA1's
input pair gives 28 %, the VGA loads 23 % and the steering pair T2 20 %. The lowest Q, 11.6 at
ss_hot, is therefore set by those stages and not by the input pair.

=======  ============  ============  ============  =============  =============  =============
Corner   Resistors,    MOS,          Source,       Resistors,     MOS,           Source,
         maximum (%)   maximum (%)   maximum (%)   8 mVpp (%)     8 mVpp (%)     8 mVpp (%)
=======  ============  ============  ============  =============  =============  =============
tt       9.3           70.7          20.0          26.9           70.2           2.9
ss_hot   7.9           73.2          18.9          29.4           68.7           1.9
ss_cold  10.6          73.3          16.1          29.8           68.5           1.7
ff_hot   8.5           66.8          24.7          16.8           74.3           8.9
ff_cold  8.6           66.8          24.7          24.6           71.8           3.7
=======  ============  ============  ============  =============  =============  =============

The two rows take their limits from one budget. The amplifier may take half of the noise power
that a bit error rate of 1e-12 allows at the 8 mVpp input, the other half being left to the TIA
ahead and the decision circuit after. A BER of 1e-12 needs Q of 7.03, so noise_q_8mv asks for at
least 7.03 times the square root of 2, 9.95 rounded up. Referred to the input that is
4 mV / 9.95 = 0.40 mV rms. Spread over a noise bandwidth of 1.11 times the widest -3 dB bandwidth
(1434.3 MHz at ff_hot, ac_maxgain), which is the ratio for five equal real poles, it gives
10.1 nV/√Hz, so noise_density_100m allows at most 10 nV/√Hz.

Three failures were met while the testbench was brought up, at tt.

1. ngspice on this machine is built with KLU and runs Sparse 1.3 unless told otherwise, and
   signoff runs the deck with ``ngspice -b`` and an init that sets no solver. With ``.options
   klu`` the noise analyses stop with "Noise simulation is not (yet) supported with 'option
   KLU'", signoff voids the run and both rows read no value. The control block went on, and its
   ASCII write then stored the operating point under the name of the noise file. The deck now
   names ``.options sparse``, which gives the same figures as the default (13.19 mV at tt), and
   noise_share.py refuses any file whose plot is not the integrated noise.
2. After a swept .noise the integrated plot is the current one, and a one-point .noise makes a
   spectrum of scalars alone. The first deck looked for the swept spectrum in the integrated plot
   and indexed the scalars of the one-point run, and printed empty figures. The deck now reads
   the swept spectrum from the plot before, and the density at 100 MHz from the one-point run
   without an index.
3. The bisection kept its counter and its target in vectors, which each op and ac left behind
   in an older plot, so the loop ran on undefined values. The bisection now keeps its ends in
   control variables and runs a fixed 20 steps.

ngspice's own inoise_total integrates the input-referred density, which grows without bound
above the bandwidth (7.3 nV/√Hz at 10 GHz at tt, against 2.6 at 1 GHz), and it reads 448 uV at
tt against the 107.8 uV of the output rms over the gain at 100 MHz. The testbench prints the
latter as vn_in_uv and gives the former as a comment.

36. AGC loop gain by injection
------------------------------

The AGC loop's phase margin was first read from the overshoot of a 1 dB vref step through the
second-order damping relation. Every response without overshoot read the 76.3 degree ceiling, and
a creep that carries part of the step hides a fast underdamped part, so a loop under 45 degrees
could pass. agc_loop_8mv and agc_loop_200mv now
measure the loop gain with the loop closed and regulating on PRBS-7. The integrator drives vce and
the control split reads vc (benches/harness/agc_inject.inc), and six or seven sine sources in
series between them inject 1 mV each. The loop gain at each tone is T = -vce/vc.

The tones are odd multiples of 1/t_win, where the window t_win holds a whole number of PRBS-7
periods (36 at 8 mVpp, 0.82 to 3.55 MHz, and 24 at 200 mVpp, 1.23 to 6.15 MHz, because the loop
crosses over near 4 MHz there). measure.py resamples vc, vce and the current through the
sources on a uniform grid, takes out the part that repeats with the pattern by folding, and fits
the tones with a fourth-order drift by least squares. Folding removes the pattern's ripple
exactly and leaves the tones alone, and the lowest tone has three periods, so a drift that a
polynomial follows does not leak into it. In the first version the lowest tone had one period in
the window, and a 2 mV drift of vc that decays over 1 us moved its loop gain by 10 to 50 %
(pytest case). pm_deg is 180 degrees plus the phase of T at the crossover, interpolated
linearly in log frequency between the two tones around it, and crossover_mhz is printed beside it.
Both are withheld when the crossover lies outside the tones, when vc sits at a rail, when the
envelope, less the tones, drifts by more than 0.5 dB across the window, or when the control
split's input impedance (from the injected current) is less than 20 times the integrator's
zero network at the crossover. The deck reads that network from the circuit (1.92 k with the
resistor's heads and 11.0 pF at tt), and the ratio is 135 to 173 at every tone at tt
(agc_loop_8mv and agc_loop_200mv, signoff sim, extracted core). The figure is also withheld
when the phase of the loop gain at the lowest tone lies outside -180 to 0 degrees, as for a loop
whose feedback is reversed.

The injection is linear at this level. At tt and 8 mVpp, tones of 2 mV in a 30-period window read
83.9 degrees at 1.87 MHz, and tones of 1 mV in the 36-period window 84.1 degrees at 1.88 MHz.
The runs take 4.66 and 3.44 us against 7.2 us for the step records. The overshoot of the loop
after a 20 dB step stays shown by agc_step.

37. Supply sensitivity of the gain
----------------------------------

The AGC loop corrects the gain only below its crossover (1 to 5 MHz), so supply noise above it
reaches the output amplitude through the gain's own dependence on vdd. supply_gain holds vc
against vss, as the integrator's capacitor does above the crossover, puts seven 5 mV tones from
1 MHz to 997 MHz on vdd and a 200 MHz carrier at 200 mVpp out through the chain, and reads the
amplitude modulation of the carrier from its sidebands (measure.py supply). It runs with vc at
the top of its clamped swing (maximum gain) and at its middle (mid gain).

The control split compared vc with a midpoint vcr taken from vdd by a divider (0.22 vdd). vc is
held against vss, so every millivolt on vdd moved the split by 0.22 mV, and at mid gain, where the
gain curve is steepest, the modulation was 0.67 dB per 10 mV from 1 to 10 MHz at tt (supply_gain
at vc_place 0.5, signoff sim, extracted core). vcr now reaches the pair's gate through 200 k and
a 10 pF capacitor to vss, so it follows vdd below about 70 kHz, where the loop corrects, and is
held against vss above. The gate draws no current, so the operating point and every row at DC are
unchanged. Mid gain now reads 0.030 to 0.093 dB per 10 mV at tt and 0.033 to 0.144 dB at ss_cold.

At maximum gain the split contributes little. With vdd quiet on every block but one (copies of the
bench at tt, maximum gain), the post amplifiers gave 0.017 dB per 10 mV at 1 MHz rising to
0.064 dB at 1 GHz, the bias, detector and offset loops together 0.029 to 0.056 dB with a peak at
31 MHz, the VGA 0.009 to 0.016 dB, the output buffer 0.013 dB and the control split under
0.004 dB. Together they read 0.054 to 0.105 dB per 10 mV at tt and 0.077 to 0.147 dB at ss_cold.
These were not reduced.

The rows supply_gain_max and supply_gain_mid hold the worst tone at every corner to 0.2 dB per
10 mV. The amplitude rows leave 1.5 dB on each side of 200 mVpp, and regulation over the corners
and the Monte Carlo takes up to 0.8 dB of it (amplitude_8mv_mc, 183.0 to 219.0 mVpp), so 30 mV of
supply noise above the crossover may take 0.6 dB.

38. Junctions, corner terms and wiring balance of the drawn core
----------------------------------------------------------------

Magic writes the area and perimeter of each source and drain as an attribute of the terminal, half
of a shared strip to each finger and an outer strip whole, and ext2spice prints these shares. A
terminal without them is given the whole node's area and perimeter the first time the node is
reached, and zero after that. Magic writes such a terminal only where source and drain are one net,
so every fully shorted dummy carried its net's total on top of the fingers' shares. The VGA tail
read 278.85 um2 of junction against 141.9 um2 drawn and the post amplifier's 66.83 against 34.65.
layout/merge_fingers.py takes the total as the largest value on such a dummy and gives the dummies
what it leaves after the other fingers, so every net reads its drawn area. ac_maxgain did not move,
because every dummy sits on tail, vss, vdd, nb or ib.

The merged netlist of note 21 read 44.465 dB and 934.97 MHz at ss_hot against 44.273 dB and
937.5 MHz from Magic's own netlist, and 1130.2 against 1132.7 MHz at tt. The kit shifts the
threshold at a corner by a delvto that falls with the instance width (15 mV at ss, none at tt), and
every instance carries its own 50 ohm body resistance network, which nf does not divide. Merged
devices are now one finger with m in parallel (mult keeps the kit's mismatch scaled to the whole
area). Both netlists then read 42.099 dB and 1114.5 MHz at tt and 44.273 dB and 922.8 MHz at
ss_hot with the layout below (ac_maxgain, signoff sim).

The input pairs had inp's bar and track above the row, crossed by the rising drains, and inn's
below, crossed by the falling sources. The VGA coupled inp to xn by 5.33 fF against 2.30 fF from inn
to xp, and inp to tail by 2.68 against 8.12 fF. xp ran beside vc2 (7.70 against 4.66 fF), and the
post amplifier coupled inp to outn by 1.65 against 0.48 fF. Each pair now moves its gates to the
other side at the middle of the row, each input has a bar and a track on both sides joined by a
strap beside the row, and every stub runs out to the farther gate track of its side. The VGA's T1
row runs AABBAABB and BBAABBAA. The post amplifier's ABBAAB row has a source strip 0.1 um wider
where its lower bars meet. The VGA's xp and xn tracks lie between vss tracks. Every coupling of a
differential net matches its mirror within 0.3 fF (make extract prints them), except those of a1p
and a1n to vc1 and vdd (3.37 against 4.98 fF and 4.22 against 1.72 fF). ac_maxgain reads 922.8 MHz
at ss_hot against 937.5 MHz before, because each post amplifier input carries about 3 fF more.
Three attempts were run first:

1. Both gate tracks of a side adjacent, joined at the cell's edge. The post amplifier's inp to inn
   coupling rose from 0.34 to 4.79 fF and ac_maxgain fell to 895.1 MHz at ss_hot. With the former
   post amplifier the same VGA read 936.5 MHz, so the loss lay in the post amplifier, whose inputs
   load the stage before. The straps now sit beside the row, a tap strip parts the two tracks of
   a side, and gaps instead of vss tracks part the outer tracks from tail and outn (914.7 MHz with
   vss tracks, 922.8 MHz with gaps).
2. Stubs ending at their own track. inp to tail read 6.04 against 4.55 fF, because the longer
   stubs of the farther gate run beside the sources. All stubs now reach the farther track.
3. A tail track above the top mirror row's vss track shorted tail to vss through that row's rising
   vss strips (LVS). A vss track now parts the tail track from the gate tracks.

vss tracks on both sides of a1p and a1n matched their coupling to vc1 (3.11 against 3.12 fF) but
added 0.7 fF to each side and left a 1.0 fF gap to the quiet nets, and were not kept.

39. Saturation margin of the current sources
--------------------------------------------

The bench headroom regulates PRBS-7 at 8 mVpp and then at 200 mVpp, each from power-down (en low
at the operating point, no ``.ic``, 600 ns), and reads the mean VDS and VDSAT that the model
reports for every current source over the last 127 bits, the window of the amplitude rows. It
prints VDS - VDSAT in mV (absolute values) for each source and level, and margin_mv, the least of
the counted sources at either level. The rows headroom and headroom_cm hold margin_mv to at least
50 mV at every corner, with the inputs at 1.0 V and at 0.95 and 1.05 V. Both levels are read,
because between them the VGA tail moves by 15 mV, the control split's tails by 33 mV and the
integrator's output mirror by 56 mV (ss_cold), while every other source moves by under 3 mV.

Counted are the tails, the mirror outputs that act as sources and the legs that set a bias, 52
devices. The deck lists what it leaves out and why: diodes, switches, cascodes, pairs, the
release legs that end at a rail, the start-up kick, and the threshold sinks and outputs of the
fast bleed and of both boosts, which sit in triode or off while the error is small. The tails of
the drawn cells are read by Magic's names in the merged extraction (x2 and x194 in minga_vga, x0
in minga_post). Each name is accepted only if its device's vds and vgs lie within 10 mV of the
drain and gate nets and its width is the one drawn, so a renumbered extraction prints an error
and no margin_mv. A copy of the deck pointed at a dummy finger and at a missing name printed both
errors and no margin_mv.

The table below gives every source under 100 mV at ss_cold with the inputs at 0.95 V, before and
after the changes listed under it, as the lesser of the two levels (headroom, signoff sim,
extracted core).

+-------------------------------------------+---------+---------+
| source                                    | before  | after   |
+===========================================+=========+=========+
| detector V-I tail (XMPT)                  | 7.2     | 74.5    |
+-------------------------------------------+---------+---------+
| integrator recovery tail (XMUT)           | 34.4    | 125.2   |
+-------------------------------------------+---------+---------+
| chain loop correction tails (XMC1, XMC2)  | 36.4    | 109.3   |
+-------------------------------------------+---------+---------+
| detector preamplifier tails (XMT1, XMT2)  | 37.0    | 78.8    |
+-------------------------------------------+---------+---------+
| fast bleed tails (XMQT, XMQU)             | 44.8    | 147.2   |
+-------------------------------------------+---------+---------+
| VGA tail (XMT)                            | 65.6    | 65.6    |
+-------------------------------------------+---------+---------+
| integrator overload tail (XMBT)           | 65.7    | 73.6    |
+-------------------------------------------+---------+---------+
| chain loop transconductor tail (XMT)      | 88.0    | 95.3    |
+-------------------------------------------+---------+---------+
| replica bleed (XMRB)                      | 93.0    | 123.7   |
+-------------------------------------------+---------+---------+
| margin_mv                                 | 7.2     | 65.6    |
+-------------------------------------------+---------+---------+

The changes are listed below.

* Chain loop. XRR is 9.5 k in place of 6 k, so the correction tails stand at 0.23 V at tt. With
  6 k they had -6.5 mV at ff_hot and 5.0 mV at ss_hot. fr rose with it by about 90 mV, and the
  mirror of the transconductor is W = 1.2, L = 5 in place of W = 1.5, L = 4, at the same gate
  area, so its diode again sits within 3 mV of f at tt. Without that, the output offset of the
  acquisitions moved by about 0.8 mV and offset_prbs15_late_8mv read 14.3 mV at ff_cold.
* Detector bias. ib_det is 50 uA (XMO9 twice XMB4) into a diode at half the former current
  density (XMB W = 20 in four fingers), and every mirror on ib is scaled to keep its current.
  The tails are W = 184. The bleeds and XMRB (L = 4.2) follow the diode's lower Vgs less closely
  than the L = 1 mirrors, so they are W = 3.8 and W = 10 (not twice 2.1 and 5.5), which holds
  them within 2 % at tt, ss_cold and ff_hot. ib charges twice the gate area from twice the
  current, so the detector's release is not later.
* V-I converter. XMV1 and XMV2 are W = 32, L = 1 in place of W = 16, L = 2, the same area with a
  lower Vsg, which raises XMPT's VDS by 64 mV at ss_cold.
* Fast bleed and recovery boost. XMQa, XMQb and XMUa, XMUr are L = 0.25 in place of 0.5. At
  5 uA a pfet of W = 8 needs 91 to 135 mV less Vsg there, which their tails need at ss_cold and
  ff_cold, where vpk stands at 0.67 V. The fast bleed tails had 0.5 mV at ff_cold.
* Output buffer. ib_buf is 50 uA (XMO5 twice XMB4) into XMB W = 8 in four fingers, half the
  former density, and XMT is W = 1078 in 154 fingers, which holds the tail within 0.6 % of its
  former current at tt and ss_hot. Its margin at ss_hot rose from 37.3 to 93.1 mV.
  benches/post_stage.sp feeds the buffer 50 uA to match.

Four attempts were left. Each was run as an operating point of the whole circuit at tt, ss_cold
and ff_hot, not on the benches.

1. Preamplifier tails at L = 0.5, same W, with XMB doubled. The tails carried 279 uA in place of
   469 uA at tt, because the shorter device has the higher threshold.
2. The V-I mirror (XMPD and its copies XMPT, XMQT, XMQU, XMLV) at L = 0.5 with four times the
   W/L. XMPT's VDSAT fell from 184 to 100 mV, but the fast bleed tails lost 3.5 % of their
   current at tt and 8 % at ss_cold to channel-length modulation. The fast bleed is their excess
   over a 13 uA threshold, so its strength would have fallen by about 40 % at tt.
3. The same mirror four times wider at L = 1. The fast bleed tails then carried 11 to 12 % more.
   The pair changes above give XMPT and XMQT their margin with the mirror as it was.
4. The detector's diode doubled at 25 uA with every mirror doubled. The bleeds and XMRB carried
   10 to 16 % more, the reason for the widths above, and ib would have charged twice the gate
   area from the same current.

The rows that the changed cells touch were run at tt, ss_cold and ff_hot after each change, and
again on the final cells. Every one is met. The table below compares the final cells with the
cells before (signoff sim, extracted core, 1.0 V common mode). The 0.95 and 1.05 V runs lie within
0.2 mVpp and 0.5 ns of these.

+-----------------------------------+------------------------+------------------------+
| figure                            | before (tt, ss_cold,   | after (tt, ss_cold,    |
|                                   | ff_hot)                | ff_hot)                |
+===================================+========================+========================+
| acquire_8mv vout_mvpp             | 194.9, 199.5, 189.7    | 192.9, 198.1, 186.5    |
+-----------------------------------+------------------------+------------------------+
| acquire_8mv acquire_ns            | 280.8, 320.1, 309.8    | 266.6, 318.9, 297.9    |
+-----------------------------------+------------------------+------------------------+
| acquire_200mv vout_mvpp           | 197.7, 200.6, 194.5    | 195.7, 199.3, 191.7    |
+-----------------------------------+------------------------+------------------------+
| acquire_200mv acquire_ns          | 286.9, 355.5, 275.2    | 280.7, 336.4, 268.0    |
+-----------------------------------+------------------------+------------------------+
| agc_step overshoot_up_db          | 1.25, 0.08, 0.86       | 1.27, 0.09, 1.03       |
+-----------------------------------+------------------------+------------------------+
| agc_step settle_up_ns             | 82.9, 72.8, 47.7       | 81.5, 73.4, 61.4       |
+-----------------------------------+------------------------+------------------------+
| agc_step settle_down_ns           | 172.7, 150.9, 261.0    | 172.8, 145.8, 260.8    |
+-----------------------------------+------------------------+------------------------+
| offset_loop pm_deg                | 75.0, 68.3, 83.7       | 75.4, 67.9, 84.0       |
+-----------------------------------+------------------------+------------------------+
| gain_range range_db               | 47.6, 46.0, 50.2       | 47.6, 46.0, 50.2       |
+-----------------------------------+------------------------+------------------------+

The runs below were also met. On the final cells: acquire_prbs15_late_8mv at every corner
(offset 7.8 to 13.5 mV, 8.9 to 14.0 mV in the CI run), detector_fit and model_agreement at tt and
ss_hot, and post_stage in minga_post.toml (same gain, pole within 0.4 MHz at ss_hot). On the cells
before the chain-loop mirror change, which moves neither the bias nor the AC path: ac_maxgain
935.0 MHz at ss_hot as before, outbuf_ceiling 564.0 to 608.0 mVpp over the five corners (565.1
to 594.6 mVpp with the former buffer), bias_startup 30.7 to 46.9 ns, reenable_8mv at tt, ss_cold
and ff_hot, and agc_loop_8mv and agc_loop_200mv at ss_cold (73.3 and 70.3 deg). model_agreement reads 0.756 dB at ss_hot
against 0.593 dB before, under its 0.8 dB. The detector's bias change moves the fitted model to
193.0 mVpp there (199.9 before) while the transistors move from 196.5 to 193.3 mVpp at 8 mVpp
and from 213.8 to 210.4 mVpp at 200 mVpp, a dependence on level that the model does not carry
(note 30). Its fitted follower slope moved from 0.055 to 0.05 and the preamplifier swing by 3 %.
The 10-sample Monte Carlo of agc_step at tt, run before the chain-loop mirror change, read 0.33
to 3.13 dB of overshoot_up with four samples over 2 dB, as in records:mc10_overshoot.

Three sources stay short of 50 mV at the rows' conditions.

* The control split's tails (minga_ctrl XMT1 and XMT2) read -11.9 and -23.8 mV at ss_cold while
  regulating 8 mVpp and 21.6 and -11.1 mV at 200 mVpp, because the pair needs about 1.2 V of Vsg
  there. The deck prints them apart from margin_mv, and minga_ctrl was not changed. Run on a copy
  at ss_cold and 0.95 V, the pair at L = 0.25 gave 62.2 and 48.8 mV (8 mVpp), the tails and their
  diode twice as wide at the same current 14.5 and 2.1 mV, and both together 90.3 and 76.9 mV
  (126.0 and 91.1 mV at 200 mVpp). The split's rows were not run with either.
* The top limiter's idle sink (minga_erramp XMK) is starved on purpose while the loop regulates
  (note 19) and reads -239.7 to -356.5 mV. It is printed apart.
* The VGA tail, counted, reads 48.3 mV at ss_hot with the inputs at 0.95 V and 8 mVpp (60.8 mV
  at 200 mVpp), so headroom_cm misses there and is listed in signoff/pending. 50 mV needs the
  drawn tail mirror at a lower current density, a layout change, or about 7 % less VGA current
  (61.4 mV at the operating point with 0.95 V and no signal, against 52.4 mV), which lowers the
  maximum gain at ff_hot where the loop speed is already listed. Neither is built.

At every other corner and common mode margin_mv is at least 52.3 mV (ff_cold, the overload
tail XMBT), and at ss_cold with 0.95 V it is 65.6 mV, the VGA tail at 8 mVpp.

40. Implant enclosure at the free end of a tap strip
----------------------------------------------------

psd.5a asks psdm to enclose diffusion and tap by 0.125 um, and neither DRC deck that signoff runs
holds it. tap_strip drew psdm flush with the ends of each strip. Every strip but one runs into the
ring, whose psdm covers its ends; the strip of minga_vga that stops short of the ring beside XMB
left its free end at (19.79, 15.845) with no enclosure. tap_strip now draws psdm 0.125 um beyond
both ends. ``make implants`` (layout/implants.py) checks psd.5a and nsd.5a on both GDS files in
``make test``: it reads that one miss on the former layout and none now. Magic's extraction of both
cells is the same byte for byte, so no figure moves.
