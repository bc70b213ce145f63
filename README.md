# Minga

Minga is an automatic gain control amplifier for the receive path of a 1.25 Gb/s serial link in
SKY130. It sits between the transimpedance amplifier and the clock-and-data recovery and holds a
200 mVpp differential output for 8 to 200 mVpp of NRZ input, from 1.62 to 1.98 V and from -40 to
85 C, with nfet_01v8 and pfet_01v8 only. The gain is set by a push-pull VGA: a common-source input
pair at fixed tail current, a common-gate steering pair (vc1) into res_high_po loads and a shunt
pair (vc2) that diverts signal current to vdd. Because the input pair's bias never moves, jitter and
compression stay the same from the weakest input to the strongest. A preamplifier ahead of the peak
detector, with a matched replica driven at vref, keeps the regulated amplitude within 188.9 to
213.8 mVpp at 8, 20 and 200 mVpp of PRBS-7 input over the five corners, and within 205.3 to
224.2 mVpp for 1010 toggling data at 8 mVpp (CI run). The chain offset loop senses the midpoint of
the detector's top and bottom envelopes, which does not depend on the ratio of ones to zeros, so it
runs at one rate at all times and removes the offset within acquisition whenever the gain moves,
for PRBS-15 as for PRBS-7, from power-down and after an idle line. The VGA offset loop takes up the
offset ahead of the gain split, where its correction scales with the gain.

This is the third cut on transistors. The VGA and the post amplifier are drawn, and every bench
of the chain simulates their extraction. The other blocks are schematics. A Verilog-A model, whose
parameters are fitted at each corner from block runs of the cells, regulates within 0.6 dB of the
transistors and runs about 65 times faster (model_agreement, CI run). It carries the PRBS-15 eyes and
the acquisition sweep. The open items are listed in `signoff/pending`. The datasheet,
`doc/datasheet.rst`, gives the pins, operating conditions, characteristics over corners and Monte
Carlo, typical curves, layout and the model.

```
 inp/inn  +-----+ a1 +-----+ a2 +-----+ a3 +-----+ a4 +--------+ outp/outn
 -------->| VGA |--+->| PA1 |--+->| PA2 |--->| PA3 |--->| OUTBUF |---+---+----> 100 ohm diff
 100 ohm  +-----+  |  +-----+  |  +-----+    +-----+    +--------+   |   |      + 100 fF/side
 source    ^ ^ ^   |           +--- OFFSET (chain loop) <---+           |
           | | +---+--- OFFSET (VGA loop, a1 to xp/xn)     | pkp, pkn  |
       vc1 | | vc2                                         |           |
        +------+   vc   +--------+  vpk, vrp  +---------+--+           |
        | CTRL |<-------| ERRAMP |<-----------| PEAKDET |<--------------+
        +------+        +--------+            +---------+<---- vref
 ibias, en --> BIAS: constant-gm tails for VGA and PAs, ibias copies for OUTBUF and the loops
```

## 1. Views

| view | where | state |
|---|---|---|
| Cells (hand-written SPICE) | `cells/minga_*.spice` | all blocks, third cut |
| Chain and AGC netlists | `netlist/minga_chain.spice`, `netlist/minga_agc.spice` | first cut |
| Benches (ngspice decks) | `benches/*.sp`, shared harness in `benches/harness/`, stimulus in `benches/stim/` | one for each locked bench. model_agreement and detector_fit are commands (`py/minga/model_agreement.py`) on the block decks of `benches/model/` |
| Measurement | `py/minga/measure.py`, tests in `tests/` | built |
| Sizing tables and script | `py/minga/techsweep.py`, `py/minga/sizing.py` | built |
| Layout of minga_vga and minga_post | `layout/core.py`, GDS in build/gds | DRC clean, LVS matched, extracted |
| Verilog-A model | `model/minga_agc.va`, fitted from block runs (`benches/model/`) by `py/minga/model_agreement.py` | built, agreement met at every corner, records in doc/model_records.md |

## 2. Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | NRZ data, DC-coupled, 100 ohm differential source, common mode 0.95 to 1.05 V |
| outp, outn | out | regulated output into 100 ohm differential and 100 fF per side |
| vref | in | amplitude reference, referred to vss, 150 to 250 mV (200 mV nominal). The regulated differential output in mVpp follows vref in mV |
| ibias | in | 100 uA into the pin |
| en | in | high to run. Low cuts every bias output and grounds it, resets vc to nhi (maximum gain) and empties the hold capacitors. After en rises the detector and the integrator stay in reset until their own bias is live |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Results

The figures below come from `signoff run signoff/minga.toml`, run by `.ci/run` on a clean clone of
the committed design. minga_vga and minga_post are simulated from their extraction (Magic, parallel
fingers merged) and the other blocks from their schematics with junction areas and wire-load
estimates. The corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 85 C and -40 C, high
resistors and capacitors) and ff_hot and ff_cold (1.98 V, low resistors and capacitors), and the
Monte Carlo rows use fixed seeds at tt. The tables between here and the figures are written by
`make results` (py/minga/results.py) from that run's report. The netlist column says whether the
bench simulates the extracted core (minga_vga and minga_post from their layout) or schematics only.

The pins' operating ranges are held by these rows. The input common mode range is held at 0.95 and
1.05 V by amplitude_8mv_cm, amplitude_200mv_cm, startup_8mv_cm and startup_200mv_cm. Both ends
of the vref range are recorded runs (make vref150 and make vref250, below). The supply current
with en low is the row power_down_current, and the time from en to acquisition after a re-enable
is reenable_startup.

<!-- results.py: begin -->
The locked rows come first.

| row | bench | netlist | tt | least to greatest | state | worst, where |
|---|---|---|---|---|---|---|
| amplitude_8mv_tt | acquire_8mv | extracted core | 194.9 | 194.9 to 194.9 | met | 194.936 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_8mv | acquire_8mv | extracted core | 194.9 | 189.7 to 199.5 | met | 189.714 mVpp (at least 168.27, at most 237.71) at ff_hot |
| amplitude_200mv_tt | acquire_200mv | extracted core | 197.7 | 197.7 to 197.7 | met | 197.748 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_200mv | acquire_200mv | extracted core | 197.7 | 191.6 to 213.8 | met | 191.558 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_8mv | acquire_8mv | extracted core | 280.8 | 262.9 to 320.1 | met | 320.093 ns (at most 498.4) at ss_cold |
| startup_200mv | acquire_200mv | extracted core | 286.9 | 275.2 to 355.5 | met | 355.529 ns (at most 498.4) at ss_cold |
| ddj_8mv | acquire_8mv | extracted core | 0.0111 | 0.007 to 0.0148 | met | 0.014795 UI (at most 0.15) at ss_hot |
| ddj_200mv | acquire_200mv | extracted core | 0.00643 | 0.00509 to 0.0105 | met | 0.0104645 UI (at most 0.15) at ss_hot |
| bandwidth | ac_maxgain | extracted core | 1130.2 | 935.0 to 1434.3 | met | 934.967 MHz (at least 750) at ss_hot |
| bandwidth_900 | ac_maxgain | extracted core | 1130.2 | 935.0 to 1434.3 | met | 934.967 MHz (at least 900) at ss_hot (stretch) |
| gain_range | gain_range | extracted core | 47.6 | 46.0 to 50.2 | met | 45.9646 dB (at least 30) at ss_cold |
| gain_range_mc | gain_range | extracted core |  | 46.8 to 48.5 | met | 46.7592 dB (at least 30) at tt vdd=1.62 sample 29 |
| offset_mc | offset | extracted core |  | 0.0834 to 4.6 | met | 4.63702 mV (at most 15) at tt vdd=1.62 sample 12 |
| settle_up | agc_step | extracted core | 82.9 | 47.7 to 82.9 | met | 82.8904 ns (at most 400) at tt |
| overshoot_up | agc_step | extracted core | 1.2 | 0.0843 to 1.2 | met | 1.24996 dB (at most 2) at tt |
| settle_down | agc_step | extracted core | 172.7 | 124.3 to 261.0 | met | 261.01 ns (at most 400) at ff_hot |
| overshoot_down | agc_step | extracted core | 0.165 | 0.0603 to 0.301 | met | 0.300849 dB (at most 2) at ss_cold |
| supply_current | acquire_200mv | extracted core | 16.2 | 16.2 to 16.2 | met | 16.2104 mA (at most 25) at tt |
| agc_loop_8mv | agc_loop_8mv | extracted core | 73.9 | 73.2 to 74.7 | met | 73.2192 deg (at least 45) at ss_cold |
| agc_loop_200mv | agc_loop_200mv | extracted core | 71.7 | 70.4 to 73.2 | met | 70.3618 deg (at least 45) at ss_cold |
| offset_loop | offset_loop | extracted core | 75.0 | 68.3 to 83.7 | met | 68.2598 deg (at least 45) at ss_cold |
| bias_startup | bias_startup | schematic | 32.5 | 23.8 to 46.9 | met | 46.8973 ns (at most 500) at ss_hot |
| model_agreement | model_agreement | extracted core | 0.109 | 0.109 to 0.593 | met | 0.5931 dB (at most 0.8) at ss_hot |

The project's own rows are below.

| row | bench | netlist | tt | least to greatest | state | worst, where |
|---|---|---|---|---|---|---|
| offset_min_gain_mc | offset | extracted core |  | 0.0901 to 5.3 | met | 5.27084 mV (at most 15) at tt vdd=1.62 sample 12 |
| outbuf_ceiling | outbuf_ceiling | extracted core | 586.7 | 565.1 to 594.6 | met | 565.114 mVpp (at least 450) at ff_hot |
| pa1_margin | gain_range | extracted core | 416.1 | 300.4 to 535.3 | met | 300.395 mV (at least 50) at ff_hot |
| gain_headroom | gain_range | extracted core | 14.1 | 9.1 to 16.5 | met | 9.0801 dB (at least 6) at ff_hot |
| ddj_8mv_mc | acquire_8mv | extracted core |  | 0.0105 to 0.0293 | met | 0.0292601 UI (at most 0.15) at tt sample 2 |
| ddj_20mv_mc | acquire_20mv | extracted core |  | 0.0111 to 0.0251 | met | 0.0251029 UI (at most 0.15) at tt sample 6 |
| amplitude_8mv_mc | acquire_8mv | extracted core |  | 183.0 to 219.0 | met | 182.965 mVpp (at least 168.27, at most 237.71) at tt sample 4 |
| offset_8mv_mc | acquire_8mv | extracted core |  | 0.605 to 7.2 | met | 7.16989 mV (at most 15) at tt sample 2 |
| offset_20mv_mc | acquire_20mv | extracted core |  | 0.0384 to 5.7 | met | 5.72526 mV (at most 15) at tt sample 6 |
| offset_step_up | agc_step | extracted core | 0.514 | 0.162 to 0.988 | met | 0.987576 mV (at most 15) at ss_hot |
| offset_step_down | agc_step | extracted core | 0.525 | 0.201 to 0.93 | met | 0.930232 mV (at most 15) at ss_hot |
| amplitude_20mv | acquire_20mv | extracted core | 195.9 | 188.4 to 200.0 | met | 188.39 mVpp (at least 168.27, at most 237.71) at ff_hot |
| edge_peak_200mv | acquire_200mv | extracted core | 3.2 | 2.0 to 6.5 | met | 6.54527 mV (at most 20) at ff_cold |
| detector_decay | detector_fit | extracted core | 2.2 | 1.7 to 2.7 | met | 1.676 V/us (at least 0.3) at ss_hot |
| reenable_amplitude | reenable_8mv | extracted core | 194.6 | 189.0 to 199.1 | met | 188.977 mVpp (at least 168.27, at most 237.71) at ff_hot |
| reenable_startup | reenable_8mv | extracted core | 247.9 | 198.7 to 290.5 | met | 290.526 ns (at most 498.4) at ss_cold |
| power_down_current | reenable_8mv | extracted core | 55.3 | 46.1 to 77.8 | met | 77.7607 uA (at most 100) at ff_cold |
| amplitude_8mv_cm | acquire_8mv | extracted core |  | 189.7 to 199.5 | met | 189.679 mVpp (at least 168.27, at most 237.71) at ff_hot vcm_shift=-0.05 |
| startup_8mv_cm | acquire_8mv | extracted core |  | 262.8 to 320.1 | met | 320.102 ns (at most 498.4) at ss_cold vcm_shift=-0.05 |
| amplitude_200mv_cm | acquire_200mv | extracted core |  | 191.5 to 214.1 | met | 191.534 mVpp (at least 168.27, at most 237.71) at ff_cold vcm_shift=-0.05 |
| startup_200mv_cm | acquire_200mv | extracted core |  | 274.8 to 355.4 | met | 355.445 ns (at most 498.4) at ss_cold vcm_shift=-0.05 |
| amplitude_toggle_8mv | acquire_toggle_8mv | extracted core | 212.5 | 203.2 to 224.2 | met | 224.214 mVpp (at least 168.27, at most 237.71) at ss_cold |
| amplitude_runs_8mv | acquire_runs_8mv | extracted core | 195.8 | 193.1 to 198.8 | met | 193.13 mVpp (at least 168.27, at most 237.71) at ff_hot |
| amplitude_prbs15_8mv | acquire_prbs15_8mv | extracted core | 194.3 | 184.8 to 198.8 | met | 184.785 mVpp (at least 168.27, at most 237.71) at ff_hot |
| startup_prbs15_8mv | acquire_prbs15_8mv | extracted core | 327.1 | 305.1 to 395.8 | met | 395.824 ns (at most 498.4) at ss_cold |
| ddj_prbs15_8mv | acquire_prbs15_8mv | extracted core | 0.0259 | 0.0165 to 0.0354 | met | 0.0354417 UI (at most 0.15) at ss_cold |
| offset_prbs15_8mv | acquire_prbs15_8mv | extracted core | 2.2 | 2.2 to 2.7 | met | 2.71299 mV (at most 15) at ff_hot |
| amplitude_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 202.2 | 192.0 to 207.6 | met | 192.032 mVpp (at least 168.27, at most 237.71) at ff_hot |
| startup_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 230.2 | 221.8 to 312.8 | met | 312.842 ns (at most 498.4) at ss_cold |
| ddj_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 0.0689 | 0.0468 to 0.088 | met | 0.0879676 UI (at most 0.15) at ss_cold |
| offset_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 12.2 | 8.9 to 14.0 | met | 13.9898 mV (at most 15) at ff_cold |
| amplitude_prbs15_200mv | acquire_prbs15_200mv | extracted core | 198.0 | 192.2 to 213.6 | met | 192.223 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_prbs15_200mv | acquire_prbs15_200mv | extracted core | 292.8 | 275.7 to 390.2 | met | 390.162 ns (at most 498.4) at ss_cold |
| ddj_prbs15_200mv | acquire_prbs15_200mv | extracted core | 0.0205 | 0.0159 to 0.0292 | met | 0.0291862 UI (at most 0.15) at ss_cold |
| offset_prbs15_200mv | acquire_prbs15_200mv | extracted core | 2.5 | 2.5 to 3.2 | met | 3.15263 mV (at most 15) at ff_hot |
| amplitude_idle_20mv | idle_then_20mv | extracted core | 195.8 | 187.9 to 199.7 | met | 187.901 mVpp (at least 168.27, at most 237.71) at ff_hot |
| startup_idle_20mv | idle_then_20mv | extracted core | 173.8 | 173.8 to 280.7 | met | 280.663 ns (at most 498.4) at ss_cold |
| ddj_idle_20mv | idle_then_20mv | extracted core | 0.0108 | 0.00582 to 0.0143 | met | 0.0142581 UI (at most 0.15) at ss_hot |
| offset_idle_20mv | idle_then_20mv | extracted core | 0.551 | 0.23 to 0.919 | met | 0.919032 mV (at most 15) at ss_hot |
| amplitude_idle_200mv | idle_then_200mv | extracted core | 197.7 | 191.5 to 213.5 | met | 191.521 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_idle_200mv | idle_then_200mv | extracted core | 248.1 | 219.2 to 308.2 | met | 308.186 ns (at most 498.4) at ss_cold |
| ddj_idle_200mv | idle_then_200mv | extracted core | 0.00669 | 0.00433 to 0.01 | met | 0.0100195 UI (at most 0.15) at ss_cold |
| offset_idle_200mv | idle_then_200mv | extracted core | 0.507 | 0.127 to 0.844 | met | 0.84407 mV (at most 15) at ss_hot |
| offset_prbs15_200mv_mc | acquire_prbs15_200mv | extracted core |  | 0.00125 to 8.1 | met | 8.0655 mV (at most 15) at tt sample 6 |
| offset_prbs15_late_8mv_mc | acquire_prbs15_late_8mv | extracted core |  | 7.4 to 18.1 | open, listed | 18.1481 mV (at most 15) at tt sample 6, 2 outside |
| ddj_prbs15_late_8mv_mc | acquire_prbs15_late_8mv | extracted core |  | 0.0536 to 0.0897 | met | 0.0896708 UI (at most 0.15) at tt sample 6 |
| ddj_prbs15_200mv_mc | acquire_prbs15_200mv | extracted core |  | 0.0135 to 0.0331 | met | 0.0331349 UI (at most 0.15) at tt sample 6 |
| offset_idle_20mv_mc | idle_then_20mv | extracted core |  | 0.345 to 4.7 | met | 4.69255 mV (at most 15) at tt sample 6 |
| ddj_idle_20mv_mc | idle_then_20mv | extracted core |  | 0.0108 to 0.0233 | met | 0.0233172 UI (at most 0.15) at tt sample 10 |

Each bench's runs took the seconds below, one thread a run, read from the times of the files in its run folders.

| bench | netlist | runs | seconds |
|---|---|---|---|
| ac_maxgain | extracted core | 5 | 12 |
| acquire_200mv | extracted core | 15 | 373 |
| acquire_20mv | extracted core | 15 | 324 |
| acquire_8mv | extracted core | 25 | 526 |
| acquire_prbs15_200mv | extracted core | 15 | 567 |
| acquire_prbs15_8mv | extracted core | 5 | 187 |
| acquire_prbs15_late_8mv | extracted core | 15 | 553 |
| acquire_runs_8mv | extracted core | 5 | 91 |
| acquire_toggle_8mv | extracted core | 5 | 132 |
| agc_loop_200mv | extracted core | 5 | 1153 |
| agc_loop_8mv | extracted core | 5 | 1082 |
| agc_step | extracted core | 5 | 339 |
| bias_startup | schematic | 5 | 22 |
| detector_fit | extracted core | 5 | 246 |
| gain_range | extracted core | 45 | 165 |
| idle_then_200mv | extracted core | 5 | 219 |
| idle_then_20mv | extracted core | 15 | 656 |
| model_agreement | extracted core | 5 | 527 |
| offset | extracted core | 40 | 307 |
| offset_loop | extracted core | 5 | 23 |
| outbuf_ceiling | extracted core | 5 | 3 |
| reenable_8mv | extracted core | 5 | 256 |
| all | | 255 | 7762 |
<!-- results.py: end -->

Every locked row is met at every corner. `signoff/pending` lists the Monte Carlo offset of
PRBS-15 with its sparse stretch in the window (offset_prbs15_late_8mv_mc, design note 33), the
spread of loop speed at ff_hot (review:loop_speed: the AGC loop crosses over 3.0 times lower at
8 mVpp than at 200 mVpp there, both rows met, design note 29, "AGC loop gain at 8 mVpp at the fast
hot corner") and the recorded runs below that miss a figure. `doc/design_notes.rst` gives each design
failure with its cause and fix.

The figure below shows the typical acquisition at 8 and 200 mVpp and the eye at 8 mVpp (`make
plots`, acquire_8mv and acquire_200mv at tt, with the design of the CI run).

![Acquisition](doc/plots/acquisition.png)
![Eye at 8 mVpp](doc/plots/eye_8mv.png)

Runs recorded outside CI are below (`make -k records`). mc10, vref250, vref150 and crossings were
made on the cells of commit fa6a42a, which are the cells of the CI run above, and eyes and sweep on
the model fitted from those cells.

| run | make target | result |
|---|---|---|
| acquire_vref250 at every corner | `vref250` | regulates at 240.9 to 269.6 mVpp, within 1.5 dB of 250 mVpp, with acquisition in 324.5 to 483.7 ns (ss_cold) and at most 14.8 mV of edge peak |
| acquire_vref150 at every corner | `vref150` | regulates at 140.8 to 162.1 mVpp, within 1.5 dB of 150 mVpp, with acquisition in 232.5 to 366.8 ns and at most 14.5 mV of edge peak |
| crossings: ss_cold, ff at 85 C and 1.62 V, ss cold with low passives, ff hot with high passives | `crossings` | every row of bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and acquire_200mv met. Amplitude 193.0 to 209.7 mVpp, lowest ceiling 522 mVpp and least gain_headroom 6.54 dB (ff at 85 C and 1.62 V) |
| 10-sample Monte Carlo of acquire_8mv, acquire_200mv and agc_step at tt | `mc10` | acquire_8mv 183.0 to 219.0 mVpp with at most 7.2 mV of offset and acquisition in at most 396.1 ns, acquire_200mv 185.7 to 221.2 mVpp, agc_step settle_up 50.3 to 85.2 ns and settle_down 152.9 to 186.1 ns. overshoot_up reads 0.26 to 3.29 dB, four samples over 2 dB, listed in signoff/pending (design note 34) |
| PRBS-15 eyes on the model at 8 and 200 mVpp, tt, ss_cold and ff_hot, one whole period from 1.0 us (model) | `eyes` | every figure met, no bit errors. Eye height 168.2 to 171.8 mV, width 713 to 745 ps, DDJ 0.069 to 0.109 UI, amplitude 195.7 to 208.8 mVpp, acquisition 220.4 to 388.2 ns. The model's offset loop is one high-pass at 0.53 to 0.95 MHz, which PRBS-15 reads as baseline wander (doc/model_records.md) |
| Acquisition sweep on the model at tt, PRBS-7 from 8 to 200 mVpp in 2 dB steps (model) | `sweep` | every level met: 197.4 mVpp at every level, with acquisition in 189.6 to 241.6 ns. The transistors acquire more slowly, 280.8 and 286.9 ns at 8 and 200 mVpp at tt (CI run) (doc/model_records.md) |

## 4. Layout

`layout/core.py` draws minga_vga and minga_post with gdstk. Its device table holds the schematic's
widths, lengths and finger counts, so a resize is an edit of that table. Every matched row is
common-centroid in units of two fingers and ends in a dummy finger tied to the strip it shares. The
input pair of each cell moves its gate bars to the other side of the row at the middle, so each
input has a poly bar and a metal-2 track above the row and below it, joined by a strap beside the
row, and both inputs pass the rising drains and the falling sources alike. The T1 row of the VGA
runs AABBAABB in one half and BBAABBAA in the other. The ABBAAB row of the post amplifier has a
source strip 0.1 um wider at the middle, where its two lower bars meet. The steering row of the VGA
interleaves T2 and T3 of both sides on shared vdd strips, and the xp and xn tracks below it lie
between vss tracks. The loads are res_high_po rows with a dummy at each end, strapped to vdd. A
contacted p tap rings each cell, and tap strips between the transistor rows keep every n diffusion
within 15 um of one. Ports are met1 pins in the top cell. The two cells are listed below.

| cell | size | rows |
|---|---|---|
| minga_post | 29.6 x 35.1 um | input pair ABBAAB with its gates changing sides at the middle, 24-finger tail row with XMB beside it, four loads |
| minga_vga | 34.0 x 76.3 um | T2 and T3 row, T1 row AABBAABB BBAABBAA, tail mirror folded into four rows, XMB and XRB beside them, four loads |

Each cell has its own configuration of kind analog with one row on the block alone, driven through
a resistance and loaded by the next stage's schematic: the stage gain at maximum gain against the
chain's budget (VGA at least 10 dB, PA3 with the output buffer on it at least 9.5 dB). The benches
also print the stage pole, which misses its 2.5 GHz budget at ss_hot (VGA 2.29 GHz, PA3 2.18 GHz,
`signoff run` of each cell's configuration, extracted), while the whole chain keeps its bandwidth
row (922.8 MHz at ss_hot, ac_maxgain, signoff sim, extracted core). Each of a1p and a1n carries
30 fF of extracted wiring, 19 fF of it to xp or xn along the interleaved strips of the steering row.

`make extract` takes Magic's extraction of both cells through their own configurations and merges
parallel fingers for the benches of minga.toml (design note 21, "Simulation cost of the drawn
core"). Each merged device is one finger with a multiplier, because the kit scales its corner shift
of threshold (delvto) with the instance width and gives every instance its own body resistance
network, so a device of summed width does not behave as its fingers. Where a dummy has source and
drain on one net, ext2spice gives it the whole diffusion of that net once more, and the merge gives
the dummies only what the net's total leaves after the other fingers, so each drawn junction is
counted once. The merged and the unmerged extraction read the same ac_maxgain at tt (42.10 dB,
1114.5 MHz) and at ss_hot (44.27 dB, 922.8 MHz) in signoff sim. After the merge, `make extract`
prints the wiring capacitance of each differential net to every other net beside that of its
mirror (`layout/couplings.py`). Every such pair differs by at most 0.3 fF, except the couplings of
a1p and a1n to vc1 and to vdd, which differ by 1.6 and 2.5 fF in opposite directions. A planted
fault in minga_vga.toml leaves out the strap that joins the gate track of the two lower tail rows
to ib, and LVS reports it.

![minga_post](doc/plots/layout_minga_post.png)
![minga_vga](doc/plots/layout_minga_vga.png)

## 5. Use

The project needs `ngspice` and the sign-off command `signoff` on the path, the SKY130 kit under
`PDK_ROOT`, and Python 3 with venv. `signoff` is the project's sign-off. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages into build/venv, draws and extracts the core, and runs the typical acquisition at 8 and 200 mVpp, printing the figures |
| `make test` | builds from source (stimulus check, device tables, sizing, layout, extraction), runs pytest, then `signoff run` on each configuration in signoff/ |
| `make layout` | writes build/gds/minga_vga.gds and build/gds/minga_post.gds |
| `make extract` | extracts both cells with Magic through their own configurations, merges parallel fingers into build/merged, which the benches of minga.toml simulate, and prints the coupling of each differential net beside its mirror |
| `make layout-plots` | redraws the layout pictures in doc/plots from the GDS |
| `make plots` | redraws the curves in doc/plots from the typical runs and the curve benches (`make curves`); `make datasheet-plots` adds the layout pictures |
| `make -k records` | the recorded runs outside CI (mc10, vref250, vref150, crossings, eyes, sweep), configured in mk/records.toml. A run with a missed figure exits non-zero, hence -k |
| `make model-params` | compiles the Verilog-A model and fits its parameters from block runs at tt, ss_cold and ff_hot (bench model_params), for `make eyes` and `make sweep` |
| `make eyes`, `make sweep` | the PRBS-15 eyes and the acquisition sweep on the model, written to doc/model_records.md and doc/plots |

`.ci/run` installs what it needs and calls `make test`. The whole CI run on a clean clone with an
empty HOME took 19 min 19 s on this machine (8 cores), of which the spec check of `signoff run
signoff/minga.toml` took 993 s. Its runs took 7762 seconds in all, one thread a run (section 3).
The agc_loop benches (7.2 us each) and the Monte Carlo acquisitions take most of it.
