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
| inp, inn | in | NRZ data, DC-coupled, 100 ohm differential source. The common mode may lie from 0.95 to 1.05 V, where acquisition at 8 and 200 mVpp holds its rows at every corner (rows amplitude_8mv_cm, amplitude_200mv_cm, startup_8mv_cm, startup_200mv_cm) |
| outp, outn | out | regulated output into 100 ohm differential and 100 fF per side |
| vref | in | amplitude reference, referred to vss. The regulated differential output in mVpp follows vref in mV (200 mV nominal) from 150 to 250 mV. At 150 mV the output regulates at 140.7 to 162.3 mVpp and acquires within 320.6 ns at every corner (make vref150). At 250 mV it regulates at 243.9 to 289.0 mVpp at every corner, but acquisition at ss_cold takes 513.6 ns (make vref250, records:vref250 in signoff/pending) |
| ibias | in | 100 uA into the pin |
| en | in | high to run. Low cuts every bias output and grounds it, resets vc to nhi (maximum gain) and empties the hold capacitors. After en rises the detector and the integrator stay in reset until their own bias is live, about 40 ns. Supply current with en low is 45 to 66 uA beyond the ibias pin (reenable_8mv, five corners, CI run) |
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

<!-- results.py: begin -->
The locked rows come first.

| row | bench | netlist | tt | least to greatest | state | worst, where |
|---|---|---|---|---|---|---|
| amplitude_8mv_tt | acquire_8mv | extracted core | 195.1 | 195.1 to 195.1 | met | 195.082 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_8mv | acquire_8mv | extracted core | 195.1 | 192.5 to 199.4 | met | 192.456 mVpp (at least 168.27, at most 237.71) at ff_hot |
| amplitude_200mv_tt | acquire_200mv | extracted core | 197.7 | 197.7 to 197.7 | met | 197.663 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_200mv | acquire_200mv | extracted core | 197.7 | 191.6 to 213.8 | met | 191.609 mVpp (at least 168.27, at most 237.71) at ff_cold |
| startup_8mv | acquire_8mv | extracted core | 310.3 | 266.4 to 348.9 | met | 348.95 ns (at most 498.4) at ff_hot |
| startup_200mv | acquire_200mv | extracted core | 311.9 | 288.1 to 355.7 | met | 355.67 ns (at most 498.4) at ss_cold |
| ddj_8mv | acquire_8mv | extracted core | 0.00956 | 0.00232 to 0.0146 | met | 0.0145678 UI (at most 0.15) at ff_cold |
| ddj_200mv | acquire_200mv | extracted core | 0.0061 | 0.00335 to 0.0106 | met | 0.0106074 UI (at most 0.15) at ff_cold |
| bandwidth | ac_maxgain | extracted core | 1218.7 | 992.3 to 1545.4 | met | 992.293 MHz (at least 750) at ss_hot |
| bandwidth_900 | ac_maxgain | extracted core | 1218.7 | 992.3 to 1545.4 | met | 992.293 MHz (at least 900) at ss_hot (stretch) |
| gain_range | gain_range | extracted core | 47.6 | 46.0 to 50.2 | met | 45.9606 dB (at least 30) at ss_cold |
| gain_range_mc | gain_range | extracted core |  | 46.8 to 48.4 | met | 46.7789 dB (at least 30) at tt vdd=1.62 sample 32 |
| offset_mc | offset | extracted core |  | 0.021 to 8.6 | met | 8.5777 mV (at most 15) at tt vdd=1.62 sample 23 |
| settle_up | agc_step | extracted core | 87.7 | 83.6 to 111.4 | met | 111.409 ns (at most 400) at ss_hot |
| overshoot_up | agc_step | extracted core | 0.662 | 0.0384 to 1.2 | met | 1.22009 dB (at most 2) at ss_hot |
| settle_down | agc_step | extracted core | 170.1 | 125.4 to 254.8 | met | 254.85 ns (at most 400) at ff_hot |
| overshoot_down | agc_step | extracted core | 0.123 | 0.0376 to 0.253 | met | 0.25263 dB (at most 2) at ss_hot |
| supply_current | acquire_200mv | extracted core | 16.2 | 16.2 to 16.2 | met | 16.2239 mA (at most 25) at tt |
| agc_loop_8mv | agc_loop_8mv | extracted core | 73.6 | 72.5 to 74.7 | met | 72.4901 deg (at least 45) at ff_cold |
| agc_loop_200mv | agc_loop_200mv | extracted core | 71.4 | 70.1 to 73.0 | met | 70.1366 deg (at least 45) at ss_cold |
| offset_loop | offset_loop | extracted core | 91.1 | 90.0 to 94.1 | met | 90.0181 deg (at least 45) at ss_cold |
| bias_startup | bias_startup | schematic | 32.5 | 23.8 to 46.9 | met | 46.8973 ns (at most 500) at ss_hot |
| model_agreement | model_agreement | extracted core | 0.0629 | 0.0629 to 0.593 | met | 0.5932 dB (at most 0.8) at ss_hot |

The project's own rows are below.

| row | bench | netlist | tt | least to greatest | state | worst, where |
|---|---|---|---|---|---|---|
| offset_min_gain_mc | offset | extracted core |  | 0.00158 to 10.0 | met | 10.0297 mV (at most 15) at tt vdd=1.62 sample 29 |
| outbuf_ceiling | outbuf_ceiling | extracted core | 586.7 | 565.1 to 594.6 | met | 565.114 mVpp (at least 450) at ff_hot |
| pa1_margin | gain_range | extracted core | 411.5 | 294.9 to 531.9 | met | 294.901 mV (at least 50) at ff_hot |
| gain_headroom | gain_range | extracted core | 13.8 | 8.8 to 16.2 | met | 8.8408 dB (at least 6) at ff_hot |
| ddj_8mv_mc | acquire_8mv | extracted core |  | 0.00143 to 0.0319 | met | 0.0318564 UI (at most 0.15) at tt sample 4 |
| ddj_20mv_mc | acquire_20mv | extracted core |  | 0.000873 to 0.0115 | met | 0.0114929 UI (at most 0.15) at tt sample 8 |
| amplitude_8mv_mc | acquire_8mv | extracted core |  | 188.0 to 211.9 | met | 187.994 mVpp (at least 168.27, at most 237.71) at tt sample 3 |
| offset_8mv_mc | acquire_8mv | extracted core |  | 0.443 to 9.6 | met | 9.61116 mV (at most 15) at tt sample 4 |
| offset_20mv_mc | acquire_20mv | extracted core |  | 0.0883 to 3.8 | met | 3.7946 mV (at most 15) at tt sample 8 |
| amplitude_20mv | acquire_20mv | extracted core | 195.9 | 188.9 to 199.8 | met | 188.888 mVpp (at least 168.27, at most 237.71) at ff_hot |
| edge_peak_200mv | acquire_200mv | extracted core | 1.4 | 1.1 to 5.0 | met | 4.98257 mV (at most 20) at ff_cold |
| detector_decay | detector_fit | extracted core | 2.2 | 1.7 to 2.7 | met | 1.675 V/us (at least 0.3) at ss_hot |
| reenable_amplitude | reenable_8mv | extracted core | 194.8 | 191.3 to 198.9 | met | 191.265 mVpp (at least 168.27, at most 237.71) at ff_hot |
| reenable_startup | reenable_8mv | extracted core | 275.3 | 254.1 to 333.2 | met | 333.171 ns (at most 498.4) at ff_hot |
| power_down_current | reenable_8mv | extracted core | 54.5 | 45.8 to 66.6 | met | 66.5579 uA (at most 100) at ff_cold |
| amplitude_8mv_cm | acquire_8mv | extracted core |  | 192.4 to 199.4 | met | 192.419 mVpp (at least 168.27, at most 237.71) at ff_hot vcm_shift=-0.05 |
| startup_8mv_cm | acquire_8mv | extracted core |  | 266.5 to 349.1 | met | 349.051 ns (at most 498.4) at ff_hot vcm_shift=0.05 |
| amplitude_200mv_cm | acquire_200mv | extracted core |  | 191.6 to 214.1 | met | 191.583 mVpp (at least 168.27, at most 237.71) at ff_cold vcm_shift=-0.05 |
| startup_200mv_cm | acquire_200mv | extracted core |  | 287.9 to 355.8 | met | 355.777 ns (at most 498.4) at ss_cold vcm_shift=0.05 |
| amplitude_toggle_8mv | acquire_toggle_8mv | extracted core | 212.8 | 205.3 to 224.2 | met | 224.245 mVpp (at least 168.27, at most 237.71) at ss_cold |
| amplitude_runs_8mv | acquire_runs_8mv | extracted core | 196.5 | 194.8 to 199.7 | met | 194.779 mVpp (at least 168.27, at most 237.71) at ss_hot |

Each bench's runs took the seconds below, one thread a run, read from the times of the files in its run folders.

| bench | netlist | runs | seconds |
|---|---|---|---|
| ac_maxgain | extracted core | 5 | 15 |
| acquire_200mv | extracted core | 15 | 691 |
| acquire_20mv | extracted core | 15 | 518 |
| acquire_8mv | extracted core | 25 | 982 |
| acquire_runs_8mv | extracted core | 5 | 171 |
| acquire_toggle_8mv | extracted core | 5 | 277 |
| agc_loop_200mv | extracted core | 5 | 2163 |
| agc_loop_8mv | extracted core | 5 | 2050 |
| agc_step | extracted core | 5 | 396 |
| bias_startup | schematic | 5 | 35 |
| detector_fit | extracted core | 5 | 329 |
| gain_range | extracted core | 45 | 173 |
| model_agreement | extracted core | 5 | 913 |
| offset | extracted core | 40 | 491 |
| offset_loop | extracted core | 5 | 34 |
| outbuf_ceiling | extracted core | 5 | 5 |
| reenable_8mv | extracted core | 5 | 451 |
| all | | 200 | 9695 |
<!-- results.py: end -->

Every locked row is met at every corner. `signoff/pending` lists the spread of loop speed at ff_hot
(review:loop_speed: the AGC loop at 8 mVpp settles 3.8 times slower than at 200 mVpp there, both rows
met; design note 29, "AGC loop gain at 8 mVpp at the fast hot corner") and the recorded runs below
that miss a figure. `doc/design_notes.rst` gives each design failure with its cause and fix.

The figure below shows the typical acquisition at 8 and 200 mVpp and the eye at 8 mVpp (`make
plots`, acquire_8mv and acquire_200mv at tt, with the design of the CI run).

![Acquisition](doc/plots/acquisition.png)
![Eye at 8 mVpp](doc/plots/eye_8mv.png)

Runs recorded outside CI are below (`make -k records`). mc10, vref250, vref150 and crossings were
made on the cells of commit 22542e0, which are the cells of the CI run above, and eyes and sweep on
the model fitted from those cells.

| run | make target | result |
|---|---|---|
| acquire_vref250 at every corner | `vref250` | regulates at 243.9 to 289.0 mVpp, within 1.5 dB of 250 mVpp, with acquisition in 382.2 to 456.7 ns, except at ss_cold, where it takes 513.6 ns, over the 498.4 ns of the start-up rows, and the edge peak is 26.4 mV. Listed in signoff/pending |
| acquire_vref150 at every corner | `vref150` | regulates at 140.7 to 162.3 mVpp, within 1.5 dB of 150 mVpp, with acquisition in 199.8 to 320.6 ns and at most 12.8 mV of edge peak |
| crossings: ss_cold, ff at 85 C and 1.62 V, ss cold with low passives, ff hot with high passives | `crossings` | every row of bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and acquire_200mv met. Amplitude 193.8 to 209.9 mVpp, lowest ceiling 522 mVpp and least gain_headroom 6.33 dB (ff at 85 C and 1.62 V) |
| 10-sample Monte Carlo of acquire_8mv, acquire_200mv and agc_step at tt | `mc10` | every row met: acquire_8mv 188.0 to 211.9 mVpp with at most 9.6 mV of offset and acquisition in at most 363.9 ns, acquire_200mv 191.4 to 213.0 mVpp, agc_step settle_up 71.0 to 105.9 ns, overshoot_up 0.05 to 1.42 dB, settle_down 156.6 to 187.6 ns |
| PRBS-15 eyes on the model at 8 and 200 mVpp, tt, ss_cold and ff_hot, one whole period from 1.0 us (model) | `eyes` | every figure met, no bit errors. Eye height 188.3 to 196.7 mV, width 764 to 775 ps, DDJ 0.031 to 0.045 UI, amplitude 195.4 to 208.5 mVpp, acquisition 188.5 to 334.2 ns (doc/model_records.md) |
| Acquisition sweep on the model at tt, PRBS-7 from 8 to 200 mVpp in 2 dB steps (model) | `sweep` | every level met: 196.5 mVpp at every level, with acquisition in 179.7 to 204.9 ns. The transistors acquire more slowly, 310.3 and 311.9 ns at 8 and 200 mVpp at tt (CI run) (doc/model_records.md) |

## 4. Layout

`layout/core.py` draws minga_vga and minga_post with gdstk. Its device table holds the schematic's
widths, lengths and finger counts, so a resize is an edit of that table. Every matched row is
common-centroid (ABBA units of two fingers) or, for an odd unit count, interdigitated, and ends in a
dummy finger tied to the strip it shares. The steering row of the VGA interleaves T2 and T3 of both
sides on shared vdd strips. The loads are res_high_po rows with a dummy at each end, strapped to vdd.
A contacted p tap rings each cell, and tap strips between the transistor rows keep every n
diffusion within 15 um of one. Ports are met1 pins in the top cell. The two cells are listed
below.

| cell | size | rows |
|---|---|---|
| minga_post | 29.6 x 32.4 um | input pair ABBAAB, 24-finger tail row with XMB beside it, four loads |
| minga_vga | 34.0 x 73.7 um | T2 and T3 row, T1 row, tail mirror folded into four rows, XMB and XRB beside them, four loads |

Each cell has its own configuration of kind analog with one row on the block alone, driven through
a resistance and loaded by the next stage's schematic: the stage gain at maximum gain against the
chain's budget (VGA at least 10 dB, PA3 with the output buffer on it at least 9.5 dB). The benches
also print the stage pole, which misses its 2.5 GHz budget at ss_hot (VGA 2.30 GHz, PA3 2.18 GHz,
extracted), while the whole chain keeps its bandwidth row (992.3 MHz at ss_hot, ac_maxgain, CI run). Each
of a1p and a1n carries 30 fF of extracted wiring, 19 fF of it to xp or xn along the interleaved
strips of the steering row. `make extract` takes Magic's extraction of both cells through their
own configurations and merges parallel fingers for the benches of minga.toml (design note 21, "Simulation cost of the drawn core"). A
planted fault in minga_vga.toml leaves out the strap that joins the gate track of the two lower
tail rows to ib, and LVS reports it.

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
| `make extract` | extracts both cells with Magic through their own configurations and merges parallel fingers into build/merged, which the benches of minga.toml simulate |
| `make layout-plots` | redraws the layout pictures in doc/plots from the GDS |
| `make plots` | redraws the curves in doc/plots from the typical runs and the curve benches (`make curves`); `make datasheet-plots` adds the layout pictures |
| `make -k records` | the recorded runs outside CI (mc10, vref250, vref150, crossings, eyes, sweep), configured in mk/records.toml. A run with a missed figure exits non-zero, hence -k |
| `make model-params` | compiles the Verilog-A model and fits its parameters from block runs at tt, ss_cold and ff_hot (bench model_params), for `make eyes` and `make sweep` |
| `make eyes`, `make sweep` | the PRBS-15 eyes and the acquisition sweep on the model, written to doc/model_records.md and doc/plots |

`.ci/run` installs what it needs and calls `make test`. The whole CI run on a clean clone with an
empty HOME took 24 min 20 s on this machine (8 cores), of which the spec check of `signoff run
signoff/minga.toml` took 1233 s. Its runs took 9695 seconds in all, one thread a run (section
3). The agc_loop benches (7.2 us each) and
the Monte Carlo acquisitions take most of it.
