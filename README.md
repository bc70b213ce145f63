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
runs at one rate at all times and, at the five corners, removes the offset within acquisition
whenever the gain moves, for PRBS-15 as for PRBS-7, from power-down and after an idle line. The VGA
offset loop takes up the offset ahead of the gain split, where its correction scales with the gain.

This is the third cut on transistors. The VGA and the post amplifier are drawn, and every bench
of the chain simulates their extraction. The other blocks are schematics. A Verilog-A model, whose
parameters are fitted at each corner from block runs of the cells, regulates within 0.8 dB of the
transistors (0.732 dB at ss_hot) and runs about 65 times faster (model_agreement, CI run). It
carries the PRBS-15 eyes and the acquisition sweep. The open items are listed in
`signoff/pending`. The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
characteristics over corners and Monte Carlo, typical curves, layout and the model.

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
| Layout of minga_vga and minga_post | `layout/core.py`, GDS in build/gds | DRC clean (signoff's decks, and `layout/implants.py` for psd.5a and nsd.5a), LVS matched, extracted |
| Verilog-A model | `model/minga_agc.va`, fitted from block runs (`benches/model/`) by `py/minga/model_agreement.py` | built, agreement met at every corner, records in doc/model_records.md |

## 2. Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | NRZ data, DC-coupled, 100 ohm differential source, common mode 0.95 to 1.05 V |
| outp, outn | out | regulated output into 100 ohm differential and 100 fF per side |
| vref | in | amplitude reference, referred to vss, 150 to 250 mV (200 mV nominal). The regulated differential output in mVpp follows vref in mV |
| ibias | in | 100 uA into the pin |
| en | in | high to run. Low cuts every bias output and grounds it, resets vc to nhi (maximum gain) and empties the hold capacitors. After en rises the detector and the integrator stay in reset until their own bias is live. After power-up, hold en low for at least 10 us once vdd is within its range, because the control split's filtered midpoint is not preset by en (datasheet section 6.2, "Enable") |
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
| amplitude_8mv_tt | acquire_8mv | extracted core | 193.3 | 193.3 to 193.3 | met | 193.266 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_8mv | acquire_8mv | extracted core | 193.3 | 187.0 to 198.4 | met | 186.988 mVpp (at least 168.27, at most 237.71) at ff_hot |
| amplitude_200mv_tt | acquire_200mv | extracted core | 195.9 | 195.9 to 195.9 | met | 195.938 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_200mv | acquire_200mv | extracted core | 195.9 | 190.5 to 209.8 | met | 190.484 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_8mv | acquire_8mv | extracted core | 272.7 | 227.7 to 318.5 | met | 318.455 ns (at most 498.4) at ss_cold |
| startup_200mv | acquire_200mv | extracted core | 298.7 | 263.6 to 335.5 | met | 335.478 ns (at most 498.4) at ss_cold |
| ddj_8mv | acquire_8mv | extracted core | 0.0104 | 0.00687 to 0.0148 | met | 0.0147992 UI (at most 0.15) at ss_hot |
| ddj_200mv | acquire_200mv | extracted core | 0.00671 | 0.00514 to 0.00974 | met | 0.00974162 UI (at most 0.15) at ss_cold |
| bandwidth | ac_maxgain | extracted core | 1114.7 | 922.9 to 1413.7 | met | 922.886 MHz (at least 750) at ss_hot |
| bandwidth_900 | ac_maxgain | extracted core | 1114.7 | 922.9 to 1413.7 | met | 922.886 MHz (at least 900) at ss_hot (stretch) |
| gain_range | gain_range | extracted core | 47.6 | 45.8 to 50.4 | met | 45.8325 dB (at least 30) at ss_cold |
| gain_range_mc | gain_range | extracted core |  | 46.8 to 48.3 | met | 46.8048 dB (at least 30) at tt vdd=1.62 sample 29 |
| offset_mc | offset | extracted core |  | 0.0443 to 7.2 | met | 7.21588 mV (at most 15) at tt vdd=1.62 sample 10 |
| settle_up | agc_step | extracted core | 81.4 | 39.9 to 81.4 | met | 81.3751 ns (at most 400) at tt |
| overshoot_up | agc_step | extracted core | 0.804 | 0.084 to 0.824 | met | 0.824241 dB (at most 2) at ss_hot |
| settle_down | agc_step | extracted core | 173.9 | 123.5 to 261.6 | met | 261.571 ns (at most 400) at ff_hot |
| overshoot_down | agc_step | extracted core | 0.167 | 0.0601 to 0.306 | met | 0.306254 dB (at most 2) at ss_cold |
| supply_current | acquire_200mv | extracted core | 16.2 | 16.2 to 16.2 | met | 16.2458 mA (at most 25) at tt |
| agc_loop_8mv | agc_loop_8mv | extracted core | 84.6 | 81.7 to 87.5 | met | 81.6912 deg (at least 45) at ff_cold |
| agc_loop_200mv | agc_loop_200mv | extracted core | 79.1 | 78.1 to 83.8 | met | 78.1297 deg (at least 45) at ff_cold |
| offset_loop | offset_loop | extracted core | 75.4 | 68.2 to 84.0 | met | 68.184 deg (at least 45) at ss_cold |
| bias_startup | bias_startup | schematic | 32.5 | 30.7 to 46.9 | met | 46.8982 ns (at most 500) at ss_hot |
| model_agreement | model_agreement | extracted core | 0.0827 | 0.0827 to 0.732 | met | 0.7315 dB (at most 0.8) at ss_hot |

The project's own rows are below.

| row | bench | netlist | tt | least to greatest | state | worst, where |
|---|---|---|---|---|---|---|
| offset_min_gain_mc | offset | extracted core |  | 0.141 to 4.2 | met | 4.22266 mV (at most 15) at tt vdd=1.62 sample 26 |
| outbuf_ceiling | outbuf_ceiling | extracted core | 584.4 | 564.0 to 608.0 | met | 564.01 mVpp (at least 450) at ss_hot |
| pa1_margin | gain_range | extracted core | 414.0 | 294.3 to 537.7 | met | 294.349 mV (at least 50) at ff_hot |
| gain_headroom | gain_range | extracted core | 14.1 | 9.2 to 16.3 | met | 9.2102 dB (at least 6) at ff_hot |
| ddj_8mv_mc | acquire_8mv | extracted core |  | 0.0107 to 0.0493 | met | 0.0492901 UI (at most 0.15) at tt sample 5 |
| ddj_20mv_mc | acquire_20mv | extracted core |  | 0.00979 to 0.0572 | met | 0.0571599 UI (at most 0.15) at tt sample 5 |
| amplitude_8mv_mc | acquire_8mv | extracted core |  | 177.6 to 217.5 | met | 177.644 mVpp (at least 168.27, at most 237.71) at tt sample 8 |
| offset_8mv_mc | acquire_8mv | extracted core |  | 1.6 to 11.0 | met | 11.0369 mV (at most 15) at tt sample 5 |
| offset_20mv_mc | acquire_20mv | extracted core |  | 0.0917 to 11.8 | met | 11.7521 mV (at most 15) at tt sample 5 |
| offset_step_up | agc_step | extracted core | 0.454 | 0.00907 to 1.3 | met | 1.33513 mV (at most 15) at ss_hot |
| offset_step_down | agc_step | extracted core | 0.513 | 0.047 to 1.3 | met | 1.34545 mV (at most 15) at ss_hot |
| amplitude_20mv | acquire_20mv | extracted core | 194.2 | 186.0 to 198.9 | met | 186.049 mVpp (at least 168.27, at most 237.71) at ff_hot |
| edge_peak_200mv | acquire_200mv | extracted core | 3.0 | 1.8 to 6.7 | met | 6.67851 mV (at most 20) at ff_cold |
| detector_decay | detector_fit | extracted core | 2.1 | 1.7 to 2.7 | met | 1.695 V/us (at least 0.3) at ss_hot |
| reenable_amplitude | reenable_8mv | extracted core | 193.0 | 186.4 to 198.0 | met | 186.411 mVpp (at least 168.27, at most 237.71) at ff_hot |
| reenable_startup | reenable_8mv | extracted core | 244.2 | 220.7 to 283.0 | met | 283.023 ns (at most 498.4) at ff_hot |
| power_down_current | reenable_8mv | extracted core | 55.0 | 46.0 to 77.4 | met | 77.4373 uA (at most 100) at ff_cold |
| amplitude_8mv_cm | acquire_8mv | extracted core |  | 187.0 to 198.4 | met | 186.952 mVpp (at least 168.27, at most 237.71) at ff_hot vcm_shift=-0.05 |
| startup_8mv_cm | acquire_8mv | extracted core |  | 227.5 to 318.5 | met | 318.498 ns (at most 498.4) at ss_cold vcm_shift=-0.05 |
| amplitude_200mv_cm | acquire_200mv | extracted core |  | 190.5 to 210.1 | met | 190.477 mVpp (at least 168.27, at most 237.71) at ff_cold vcm_shift=-0.05 |
| startup_200mv_cm | acquire_200mv | extracted core |  | 263.3 to 335.6 | met | 335.584 ns (at most 498.4) at ss_cold vcm_shift=0.05 |
| headroom | headroom | extracted core | 91.6 | 52.3 to 91.6 | met | 52.307 mV (at least 50) at ff_cold |
| headroom_cm | headroom | extracted core |  | 48.8 to 91.6 | open, listed | 48.7967 mV (at least 50) at ss_hot vcm_shift=-0.05, 1 outside |
| amplitude_toggle_8mv | acquire_toggle_8mv | extracted core | 211.2 | 200.5 to 223.2 | met | 223.22 mVpp (at least 168.27, at most 237.71) at ss_cold |
| amplitude_runs_8mv | acquire_runs_8mv | extracted core | 193.9 | 190.2 to 197.2 | met | 190.207 mVpp (at least 168.27, at most 237.71) at ff_hot |
| amplitude_prbs15_8mv | acquire_prbs15_8mv | extracted core | 192.6 | 182.5 to 197.8 | met | 182.49 mVpp (at least 168.27, at most 237.71) at ff_hot |
| startup_prbs15_8mv | acquire_prbs15_8mv | extracted core | 322.8 | 299.0 to 392.0 | met | 391.98 ns (at most 498.4) at ss_cold |
| ddj_prbs15_8mv | acquire_prbs15_8mv | extracted core | 0.0248 | 0.0154 to 0.0337 | met | 0.0336803 UI (at most 0.15) at ss_cold |
| offset_prbs15_8mv | acquire_prbs15_8mv | extracted core | 2.3 | 2.1 to 2.6 | met | 2.56363 mV (at most 15) at ff_hot |
| amplitude_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 200.4 | 189.5 to 206.1 | met | 189.508 mVpp (at least 168.27, at most 237.71) at ff_hot |
| startup_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 223.1 | 214.4 to 301.0 | met | 300.985 ns (at most 498.4) at ss_cold |
| ddj_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 0.0674 | 0.0437 to 0.0856 | met | 0.0855582 UI (at most 0.15) at ss_cold |
| offset_prbs15_late_8mv | acquire_prbs15_late_8mv | extracted core | 11.4 | 7.7 to 13.5 | met | 13.4997 mV (at most 15) at ff_cold |
| amplitude_prbs15_200mv | acquire_prbs15_200mv | extracted core | 196.1 | 191.1 to 209.9 | met | 191.069 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_prbs15_200mv | acquire_prbs15_200mv | extracted core | 281.7 | 246.9 to 346.7 | met | 346.726 ns (at most 498.4) at ss_cold |
| ddj_prbs15_200mv | acquire_prbs15_200mv | extracted core | 0.0181 | 0.0145 to 0.0264 | met | 0.0264234 UI (at most 0.15) at ss_cold |
| offset_prbs15_200mv | acquire_prbs15_200mv | extracted core | 2.6 | 2.4 to 3.0 | met | 3.02813 mV (at most 15) at ff_hot |
| amplitude_idle_20mv | idle_then_20mv | extracted core | 194.0 | 185.5 to 198.6 | met | 185.495 mVpp (at least 168.27, at most 237.71) at ff_hot |
| startup_idle_20mv | idle_then_20mv | extracted core | 210.9 | 202.1 to 256.3 | met | 256.336 ns (at most 498.4) at ss_cold |
| ddj_idle_20mv | idle_then_20mv | extracted core | 0.00982 | 0.00562 to 0.0143 | met | 0.0143061 UI (at most 0.15) at ss_hot |
| offset_idle_20mv | idle_then_20mv | extracted core | 0.532 | 0.106 to 1.3 | met | 1.30807 mV (at most 15) at ss_hot |
| amplitude_idle_200mv | idle_then_200mv | extracted core | 195.9 | 190.3 to 209.8 | met | 190.327 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_idle_200mv | idle_then_200mv | extracted core | 234.0 | 209.6 to 282.2 | met | 282.174 ns (at most 498.4) at ss_cold |
| ddj_idle_200mv | idle_then_200mv | extracted core | 0.00639 | 0.00435 to 0.01 | met | 0.00999877 UI (at most 0.15) at ss_hot |
| offset_idle_200mv | idle_then_200mv | extracted core | 0.422 | 0.0363 to 1.2 | met | 1.22766 mV (at most 15) at ss_hot |
| offset_prbs15_200mv_mc | acquire_prbs15_200mv | extracted core |  | 0.0674 to 5.9 | met | 5.88132 mV (at most 15) at tt sample 8 |
| offset_prbs15_late_8mv_mc | acquire_prbs15_late_8mv | extracted core |  | 7.5 to 14.9 | met | 14.9275 mV (at most 15) at tt sample 4 |
| ddj_prbs15_late_8mv_mc | acquire_prbs15_late_8mv | extracted core |  | 0.0532 to 0.0824 | met | 0.0824173 UI (at most 0.15) at tt sample 8 |
| ddj_prbs15_200mv_mc | acquire_prbs15_200mv | extracted core |  | 0.0125 to 0.0281 | met | 0.0281182 UI (at most 0.15) at tt sample 8 |
| offset_idle_20mv_mc | idle_then_20mv | extracted core |  | 0.657 to 4.7 | met | 4.73344 mV (at most 15) at tt sample 5 |
| ddj_idle_20mv_mc | idle_then_20mv | extracted core |  | 0.0085 to 0.0235 | met | 0.0234733 UI (at most 0.15) at tt sample 5 |
| noise_q_8mv | noise | extracted core | 14.1 | 11.7 to 19.8 | met | 11.7292 (at least 9.95) at ss_hot |
| noise_density_100m | noise | extracted core | 3.2 | 2.7 to 3.4 | met | 3.39159 nV/sqrt(Hz) (at most 10) at ss_hot |
| supply_gain_max | supply_gain | extracted core | 0.109 | 0.0791 to 0.15 | met | 0.150302 dB (at most 0.2) at ss_cold |
| supply_gain_mid | supply_gain | extracted core |  | 0.0639 to 0.142 | met | 0.14162 dB (at most 0.2) at ss_cold vc_place=0.5 |

Each bench's runs took the seconds below, one thread a run, read from the times of the files in its run folders.

| bench | netlist | runs | seconds |
|---|---|---|---|
| ac_maxgain | extracted core | 5 | 9 |
| acquire_200mv | extracted core | 15 | 314 |
| acquire_20mv | extracted core | 15 | 296 |
| acquire_8mv | extracted core | 25 | 494 |
| acquire_prbs15_200mv | extracted core | 15 | 657 |
| acquire_prbs15_8mv | extracted core | 5 | 172 |
| acquire_prbs15_late_8mv | extracted core | 15 | 655 |
| acquire_runs_8mv | extracted core | 5 | 88 |
| acquire_toggle_8mv | extracted core | 5 | 125 |
| agc_loop_200mv | extracted core | 5 | 566 |
| agc_loop_8mv | extracted core | 5 | 748 |
| agc_step | extracted core | 5 | 312 |
| bias_startup | schematic | 5 | 20 |
| detector_fit | extracted core | 5 | 225 |
| gain_range | extracted core | 45 | 121 |
| headroom | extracted core | 15 | 698 |
| idle_then_200mv | extracted core | 5 | 256 |
| idle_then_20mv | extracted core | 15 | 708 |
| model_agreement | extracted core | 5 | 512 |
| noise | extracted core | 5 | 136 |
| offset | extracted core | 40 | 247 |
| offset_loop | extracted core | 5 | 24 |
| outbuf_ceiling | extracted core | 5 | 5 |
| reenable_8mv | extracted core | 5 | 232 |
| supply_gain | extracted core | 10 | 918 |
| all | | 285 | 8538 |
<!-- results.py: end -->

Every locked row is met at every corner. `signoff/pending` lists the
VGA tail's saturation margin at ss_hot with the inputs at 0.95 V (headroom_cm, design note 39),
the spread of loop speed at ff_hot (review:loop_speed: the AGC loop crosses over 3.0 times lower at
8 mVpp than at 200 mVpp there, both rows met, design note 29, "AGC loop gain at 8 mVpp at the fast
hot corner") and the recorded runs below that miss a figure (records:mc10_overshoot, design note
34). `doc/design_notes.rst` gives each design failure with its cause and fix.

The figure below shows the typical acquisition at 8 and 200 mVpp and the eye at 8 mVpp (`make
plots`, acquire_8mv and acquire_200mv at tt, with the design of the CI run).

![Acquisition](doc/plots/acquisition.png)
![Eye at 8 mVpp](doc/plots/eye_8mv.png)

Runs recorded outside CI are below (`make -k records`). mc10, vref250, vref150 and crossings were
made on the cells of commit fa6a42a, and eyes and sweep on the model fitted from those cells. The
cells of the CI run above differ from them in the control split's midpoint filter, the
current-source headroom changes of design note 39 and the balanced layout of design note 38, and
the records were not run again on them.

| run | make target | result |
|---|---|---|
| acquire_vref250 at every corner | `vref250` | regulates at 240.9 to 269.6 mVpp, within 1.5 dB of 250 mVpp, with acquisition in 324.5 to 483.7 ns (ss_cold) and at most 14.8 mV of edge peak |
| acquire_vref150 at every corner | `vref150` | regulates at 140.8 to 162.1 mVpp, within 1.5 dB of 150 mVpp, with acquisition in 232.5 to 366.8 ns and at most 14.5 mV of edge peak |
| crossings: ss_cold, ff at 85 C and 1.62 V, ss cold with low passives, ff hot with high passives | `crossings` | every row of bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and acquire_200mv met. Amplitude 193.0 to 209.7 mVpp, lowest ceiling 522 mVpp and least gain_headroom 6.54 dB (ff at 85 C and 1.62 V) |
| 10-sample Monte Carlo of acquire_8mv, acquire_200mv and agc_step at tt | `mc10` | acquire_8mv 183.0 to 219.0 mVpp with at most 7.2 mV of offset and acquisition in at most 396.1 ns, acquire_200mv 185.7 to 221.2 mVpp, agc_step settle_up 50.3 to 85.2 ns and settle_down 152.9 to 186.1 ns. overshoot_up reads 0.26 to 3.29 dB, four samples over 2 dB, listed in signoff/pending (design note 34). With mismatch, the offset that a change of gain releases can outlast the 0.6 us run. A mismatch sample at tt, at 1.62 V and at 1.8 V, was seen to fail this way at 200 mVpp from power-down in a run outside these records, with the eye nearly closed at the end of the run, and removes the offset later; the ten samples of mc10 include no such die |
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

Neither DRC deck that signoff runs checks the enclosure of diffusion and tap by their implant
(psd.5a and nsd.5a, 0.125 um except at a butted edge), so `make implants` (`layout/implants.py`)
checks it on both GDS files in `make test`, and finds no miss. Every tap strip has psdm 0.125 um
beyond its ends, the strip of the VGA that stops short of the ring beside XMB included. A second
planted fault in minga_vga.toml draws the strips' psdm flush with their ends, and `make implants`
reports it.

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
| `make test` | builds from source (stimulus check, device tables, sizing, layout, implant check, extraction), runs pytest, then `signoff run` on each configuration in signoff/ |
| `make layout` | writes build/gds/minga_vga.gds and build/gds/minga_post.gds |
| `make implants` | checks the enclosure of diffusion and tap by psdm and nsdm (psd.5a, nsd.5a) on both GDS files and exits non-zero on a miss |
| `make extract` | extracts both cells with Magic through their own configurations, merges parallel fingers into build/merged, which the benches of minga.toml simulate, and prints the coupling of each differential net beside its mirror |
| `make layout-plots` | redraws the layout pictures in doc/plots from the GDS |
| `make plots` | redraws the curves in doc/plots from the typical runs and the curve benches (`make curves`); `make datasheet-plots` adds the layout pictures |
| `make -k records` | the recorded runs outside CI (mc10, vref250, vref150, crossings, eyes, sweep), configured in mk/records.toml. A run with a missed figure exits non-zero, hence -k |
| `make model-params` | compiles the Verilog-A model and fits its parameters from block runs at tt, ss_cold and ff_hot (bench model_params), for `make eyes` and `make sweep` |
| `make eyes`, `make sweep` | the PRBS-15 eyes and the acquisition sweep on the model, written to doc/model_records.md and doc/plots |

`.ci/run` installs what it needs and calls `make test`. The whole CI run on a clean clone with an
empty HOME took 22 min 31 s on this machine (8 cores) at commit d050faf, and ended SIGNOFF OPEN
for minga with only the listed headroom_cm open, and SIGNOFF PASS for minga_vga and minga_post.
The tables of section 3 are from the run at f8ecd90 on the same cells, whose runs took 8538
seconds in all, one thread a run, and give each bench's share.
