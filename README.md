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
| vref | in | amplitude reference, referred to vss. The regulated differential output in mVpp follows vref in mV (200 mV nominal). At 250 mV the output regulates at every corner (243.9 to 289.0 mVpp), but acquisition at ss_cold takes 517.8 ns (records:vref250 in signoff/pending). The lower end of the range, 150 mV, has no bench yet |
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
<!-- results.py: end -->

The only open row is model_agreement, because the Verilog-A model is not built yet.
`signoff/pending` lists it with the other unbuilt parts and with the recorded runs below that miss
a figure. `doc/design_notes.rst` gives each design failure with its cause and fix.

The figure below shows the typical acquisition at 8 and 200 mVpp and the eye at 8 mVpp (`make
plots`, acquire_8mv and acquire_200mv at tt). It was drawn before the repairs of this cut and has
not been redrawn.

![Acquisition](doc/plots/acquisition.png)
![Eye at 8 mVpp](doc/plots/eye_8mv.png)

Runs recorded outside CI are below. They were made with the design of the CI run above (`make -k
records`, and acquire_vref250 at the other four corners through mk/records.toml).

| run | make target | result |
|---|---|---|
| acquire_vref250 at ss_cold | `vref250` | regulates at 289.0 mVpp, within 1.5 dB of 250 mVpp, but acquisition takes 517.8 ns, over the 498.4 ns of the start-up rows, and the edge peak is 26.4 mV. The same bench regulates at 243.9 to 269.4 mVpp at tt, ss_hot, ff_hot and ff_cold (at most 464.5 ns). Listed in signoff/pending |
| crossings: ss_cold, ff at 85 C and 1.62 V, ss cold with low passives, ff hot with high passives | `crossings` | every row of bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and acquire_200mv met. Amplitude 193.8 to 209.9 mVpp, lowest ceiling 522 mVpp and least gain_headroom 6.33 dB (ff at 85 C and 1.62 V) |
| 10-sample Monte Carlo of acquire_8mv, acquire_200mv and agc_step at tt | `mc10` | acquire_8mv 188.0 to 211.9 mVpp with at most 9.6 mV of offset, acquire_200mv 191.4 to 213.0 mVpp. agc_step settle_up 71.8 to 493.2 ns and overshoot_up 0.09 to 2.08 dB, over their limits in four samples and one. The output then carries up to about 30 mV of offset after the step, because the T2 and T3 mismatch offset changes with the gain. Listed in signoff/pending |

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
