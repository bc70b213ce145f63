# Minga

Minga is an automatic gain control amplifier for the receive path of a 1.25 Gb/s serial link in
SKY130. It sits between the transimpedance amplifier and the clock-and-data recovery and holds a
200 mVpp differential output for 8 to 200 mVpp of NRZ input, from 1.62 to 1.98 V and from -40 to
85 C, with nfet_01v8 and pfet_01v8 only. The gain is set by a push-pull VGA: a common-source input
pair at fixed tail current, a common-gate steering pair (vc1) into res_high_po loads and a shunt
pair (vc2) that diverts signal current to vdd. Because the input pair's bias never moves, jitter and
compression stay the same from the weakest input to the strongest. A preamplifier ahead of the peak
detector, with a matched replica driven at vref, keeps the regulated amplitude within 193.8 to
223.9 mVpp at 8, 20 and 200 mVpp of PRBS-7 input over the five corners.

This is the second cut on transistors. The VGA and the post amplifier are drawn, and every bench
simulates their extraction. The other blocks are schematics, the Verilog-A model and the second
circuit fault are not built yet, and the open rows are listed in `signoff/pending`.

```
 inp/inn  +-----+ a1 +-----+ a2 +-----+ a3 +-----+ a4 +--------+ outp/outn
 -------->| VGA |--+->| PA1 |--+->| PA2 |--->| PA3 |--->| OUTBUF |---+---+----> 100 ohm diff
 100 ohm  +-----+  |  +-----+  |  +-----+    +-----+    +--------+   |   |      + 100 fF/side
 source    ^ ^ ^   |           +--- OFFSET (chain loop) <-----------+   |
           | | +---+--- OFFSET (VGA loop, a1 to xp/xn)                  |
       vc1 | | vc2                                                      |
        +------+   vc   +--------+  vpk, vrp  +---------+               |
        | CTRL |<-------| ERRAMP |<-----------| PEAKDET |<--------------+
        +------+        +--------+            +---------+<---- vref
 ibias, en --> BIAS: constant-gm tails for VGA and PAs, ibias copies for OUTBUF and the loops
```

## 1. Views

| view | where | state |
|---|---|---|
| Cells (hand-written SPICE) | `cells/minga_*.spice` | first cut, all blocks |
| Chain and AGC netlists | `netlist/minga_chain.spice`, `netlist/minga_agc.spice` | first cut |
| Benches (ngspice decks) | `benches/*.sp`, shared harness in `benches/harness/`, stimulus in `benches/stim/` | one for each locked bench except model_agreement |
| Measurement | `py/minga/measure.py`, tests in `tests/` | built |
| Sizing tables and script | `py/minga/techsweep.py`, `py/minga/sizing.py` | built |
| Layout of minga_vga and minga_post | `layout/core.py`, GDS in build/gds | DRC clean, LVS matched, extracted |
| Verilog-A model | none yet | not built |

## 2. Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | NRZ data, DC-coupled, 100 ohm differential source. The common mode may lie from 0.95 to 1.05 V, where acquisition at 8 and 200 mVpp holds its rows at every corner (rows amplitude_8mv_cm, amplitude_200mv_cm, startup_8mv_cm, startup_200mv_cm) |
| outp, outn | out | regulated output into 100 ohm differential and 100 fF per side |
| vref | in | amplitude reference, referred to vss. The regulated differential output in mVpp follows vref in mV (200 mV nominal). The range 150 to 250 mV is not yet met at the cold corners (records:vref250 in signoff/pending) |
| ibias | in | 100 uA into the pin |
| en | in | high to run. Low cuts every bias output and grounds it, resets vc to nhi (maximum gain) and empties the hold capacitors. After en rises the detector and the integrator stay in reset until their own bias is live, about 40 ns. Supply current with en low is 45 to 66 uA beyond the ibias pin (reenable_8mv, five corners, CI run) |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Results

The figures below come from `signoff run signoff/minga.toml`, run by `.ci/run` on a clean clone of
the committed design. minga_vga and minga_post are simulated from their extraction (Magic, parallel
fingers merged) and the other blocks from their schematics with junction areas and wire-load
estimates. The corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 85 C and -40 C, high
resistors and capacitors) and ff_hot and ff_cold (1.98 V, low resistors and capacitors), and the
Monte Carlo rows use fixed seeds at tt. The locked rows are listed first.

| row | tt | least to greatest | state | worst, where |
|---|---|---|---|---|
| amplitude_8mv_tt | 202.9 | 202.9 to 202.9 | met | 202.904 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_8mv | 202.9 | 200.4 to 209.7 | met | 209.701 mVpp (at least 168.27, at most 237.71) at ss_cold |
| amplitude_200mv_tt | 205.5 | 205.5 to 205.5 | met | 205.513 mVpp (at least 168.27, at most 237.71) at tt |
| amplitude_200mv | 205.5 | 199.6 to 223.6 | met | 223.599 mVpp (at least 168.27, at most 237.71) at ss_hot |
| startup_8mv | 310.5 | 265.0 to 369.9 | met | 369.884 ns (at most 498.4) at ff_hot |
| startup_200mv | 313.7 | 313.7 to 416.1 | met | 416.057 ns (at most 498.4) at ss_cold |
| ddj_8mv | 0.0007 | 0.0004 to 0.0012 | met | 0.00115623 UI (at most 0.15) at ss_cold |
| ddj_200mv | 0.0027 | 0.0018 to 0.0041 | met | 0.00413788 UI (at most 0.15) at ss_cold |
| bandwidth | 1216.1 | 990.6 to 1541.4 | met | 990.647 MHz (at least 750) at ss_hot |
| gain_range | 47.6 | 46.0 to 50.2 | met | 45.9608 dB (at least 30) at ss_cold |
| gain_range_mc |  | 46.8 to 48.4 | met | 46.757 dB (at least 30) at tt vdd=1.62 sample 32 |
| offset_mc |  | 0.197 to 8.168 | met | 8.16804 mV (at most 15) at tt vdd=1.62 sample 23 |
| settle_up | 56.3 | 55.3 to 110.8 | met | 110.824 ns (at most 400) at ss_cold |
| overshoot_up | 0.497 | 0.158 to 0.605 | met | 0.605198 dB (at most 2) at ff_hot |
| settle_down | 167.4 | 116.3 to 281.2 | met | 281.154 ns (at most 400) at ff_hot |
| overshoot_down | 0.191 | 0.0767 to 0.268 | met | 0.267694 dB (at most 2) at ff_cold |
| supply_current | 16.2 | 16.2 to 16.2 | met | 16.1961 mA (at most 25) at tt |
| agc_loop_8mv | 73.0 | 71.8 to 74.4 | met | 71.7751 deg (at least 45) at ss_hot |
| agc_loop_200mv | 59.1 | 59.1 to 65.6 | met | 59.0897 deg (at least 45) at tt |
| offset_loop | 91.1 | 90.0 to 94.1 | met | 90.0186 deg (at least 45) at ss_cold |
| bias_startup | 32.5 | 23.8 to 46.9 | met | 46.8973 ns (at most 500) at ss_hot |
| model_agreement |  |  | missed | there is no [[bench]] named model_agreement yet |

The project's own rows are below.

| row | tt | least to greatest | state | worst, where |
|---|---|---|---|---|
| offset_min_gain_mc |  | 0.201 to 6.350 | met | 6.35006 mV (at most 15) at tt vdd=1.62 sample 29 |
| outbuf_ceiling | 586.7 | 565.1 to 594.6 | met | 565.114 mVpp (at least 450) at ff_hot |
| pa1_margin | 411.5 | 294.9 to 531.9 | met | 294.901 mV (at least 50) at ff_hot |
| gain_headroom | 13.8 | 8.841 to 16.2 | met | 8.8408 dB (at least 6) at ff_hot |
| ddj_8mv_mc |  | 0.0143 to 0.362 | missed | 0.361509 UI (at most 0.15) at tt sample 5 |
| ddj_20mv_mc |  | 0.0582 to 0.335 | missed | 0.335237 UI (at most 0.15) at tt sample 7 |
| amplitude_8mv_mc |  | 203.8 to 248.9 | missed | 248.861 mVpp (at least 168.27, at most 237.71) at tt sample 5 |
| offset_8mv_mc |  | 4.356 to 99.3 | missed | 99.3457 mV (at most 15) at tt sample 5 |
| offset_20mv_mc |  | 18.7 to 83.3 | missed | 83.3061 mV (at most 15) at tt sample 4 |
| amplitude_20mv | 204.0 | 193.8 to 209.5 | met | 193.816 mVpp (at least 168.27, at most 237.71) at ff_hot |
| reenable_amplitude | 202.4 | 199.4 to 208.6 | met | 208.617 mVpp (at least 168.27, at most 237.71) at ss_cold |
| reenable_startup | 276.0 | 253.7 to 362.3 | met | 362.271 ns (at most 498.4) at ff_hot |
| power_down_current | 54.1 | 45.3 to 66.2 | met | 66.2021 uA (at most 100) at ff_cold |
| amplitude_8mv_cm |  | 200.4 to 209.7 | met | 209.722 mVpp (at least 168.27, at most 237.71) at ss_cold vcm_shift=-0.05 |
| startup_8mv_cm |  | 264.9 to 370.3 | met | 370.27 ns (at most 498.4) at ff_hot vcm_shift=-0.05 |
| amplitude_200mv_cm |  | 199.6 to 223.9 | met | 223.86 mVpp (at least 168.27, at most 237.71) at ss_hot vcm_shift=0.05 |
| startup_200mv_cm |  | 313.3 to 416.2 | met | 416.2 ns (at most 498.4) at ss_cold vcm_shift=0.05 |
| amplitude_toggle_8mv | 236.7 | 225.2 to 267.3 | missed | 267.273 mVpp (at least 168.27, at most 237.71) at ss_cold |
| amplitude_runs_8mv | 200.3 | 199.6 to 204.3 | met | 199.569 mVpp (at least 168.27, at most 237.71) at ss_hot |

The open rows are the Monte Carlo rows after acquisition and the toggling pattern. From power-down
the offset loops start uncorrected, and mismatch between the steering and shunt pairs leaves an
offset at intermediate gain that loops with a corner under 100 kHz cannot remove within 0.6 us.
With 1010 toggling data the detector reads the peaks low and the output regulates high at ss_cold
(design note 20). `doc/design_notes.rst` gives the attempts made so far.

The figure below shows the typical acquisition at 8 and 200 mVpp and the eye at 8 mVpp (`make
plots`, acquire_8mv and acquire_200mv at tt). It was drawn before the repairs of this cut and has
not been redrawn.

![Acquisition](doc/plots/acquisition.png)
![Eye at 8 mVpp](doc/plots/eye_8mv.png)

Runs recorded outside CI are below. They were made before the start-up, clamp and layout work of
this cut and have not been rerun.

| run | make target | result |
|---|---|---|
| acquire_vref250 at ss_cold | `vref250` | parks at the OUTBUF ceiling, 599.9 mVpp. The same bench regulates at tt, ss_hot and ff_hot (248.6 to 275.2 mVpp) and reads 453.9 mVpp at ff_cold. Listed in signoff/pending |
| crossings: ss_cold, ff at 85 C and 1.62 V, ss cold with low passives, ff hot with high passives | `crossings` | every row of bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and acquire_200mv met. Amplitude 197.9 to 219.1 mVpp, lowest ceiling 523 mVpp (ff at 1.62 V). gain_range was run again at the crossings once it read vc from the integrator: gain_headroom reads 4.85 dB at ff at 85 C and 1.62 V, under its 6 dB, and is listed in signoff/pending |
| 10-sample Monte Carlo of acquire_8mv, acquire_200mv and agc_step at tt | `mc10` | acquire_8mv 184.0 to 260.6 mVpp, acquire_200mv 185.0 to 237.7 mVpp. agc_step settle_up 60 to 494 ns, overshoot_up 1.28 to 5.47 dB, and in sample 8 the down step does not reach 90 %. Listed in signoff/pending |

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
extracted), while the whole chain keeps its bandwidth row (990.6 MHz at ss_hot, ac_maxgain). Each
of a1p and a1n carries 30 fF of extracted wiring, 19 fF of it to xp or xn along the interleaved
strips of the steering row. `make extract` takes Magic's extraction of both cells through their
own configurations and merges parallel fingers for the benches of minga.toml (design note 21). A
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
| `make` | installs the Python packages into build/venv and runs the typical acquisition at 8 and 200 mVpp, printing the figures |
| `make test` | builds from source (stimulus check, device tables, sizing, layout, extraction), runs pytest, then `signoff run` on each configuration in signoff/ |
| `make layout` | writes build/gds/minga_vga.gds and build/gds/minga_post.gds |
| `make extract` | extracts both cells with Magic through their own configurations and merges parallel fingers into build/merged, which the benches of minga.toml simulate |
| `make layout-plots` | redraws the layout pictures in doc/plots from the GDS |
| `make plots` | redraws the PNG files in doc/plots from the typical runs |
| `make -k records` | the recorded runs outside CI (mc10, vref250, crossings), configured in mk/records.toml. A run with a missed figure exits non-zero, hence -k |

`.ci/run` installs what it needs and calls `make test`. The whole CI run on a clean clone with an
empty HOME took 26 min 52 s on this machine (8 cores, 184 CPU-minutes), of which the spec check of
`signoff run signoff/minga.toml` took 1523 s. The agc_loop benches (7.2 us each) and the Monte
Carlo acquisitions take most of it.
