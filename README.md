# Minga

Minga is an automatic gain control amplifier for the receive path of a 1.25 Gb/s serial link in
SKY130. It sits between the transimpedance amplifier and the clock-and-data recovery and holds a
200 mVpp differential output for 8 to 200 mVpp of NRZ input, from 1.62 to 1.98 V and from -40 to
85 C, with nfet_01v8 and pfet_01v8 only. The gain is set by a push-pull VGA: a common-source input
pair at fixed tail current, a common-gate steering pair (vc1) into res_high_po loads and a shunt
pair (vc2) that diverts signal current to vdd. Because the input pair's bias never moves, jitter and
compression stay the same from the weakest input to the strongest.

This is a first cut on transistors. It regulates at every corner on the schematic. The layout, the
Verilog-A model and the planted faults are not built yet, and the open rows are listed in
`signoff/pending`.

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
| Benches (ngspice decks) | `benches/*.sp`, stimulus in `benches/stim/` | one for each locked bench except model_agreement |
| Measurement | `py/minga/measure.py`, tests in `tests/` | built |
| Sizing tables and script | `py/minga/techsweep.py`, `py/minga/sizing.py` | built |
| Layout of minga_vga and minga_post | none yet | not built |
| Verilog-A model | none yet | not built |

## 2. Pins

| pin | direction | function |
|---|---|---|
| inp, inn | in | NRZ data, DC-coupled at 1.0 V common mode, 100 ohm differential source |
| outp, outn | out | regulated output into 100 ohm differential and 100 fF per side |
| vref | in | amplitude reference, 150 to 250 mV for 150 to 250 mVpp |
| ibias | in | 100 uA into the pin |
| en | in | high to run. Low cuts the bias, empties the hold capacitors and resets vc to maximum gain |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Results

All figures are from the schematic with junction areas and estimated wire loads, made by
`signoff run signoff/minga.toml` on the committed design (five corners, Monte Carlo at tt with
fixed seeds). The corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 85 C and -40 C, high
resistors and capacitors) and ff_hot and ff_cold (1.98 V, low resistors and capacitors). CPU
seconds are user plus system time of one tt run of the bench on this machine.

| row | bench | limit | tt | worst (corner) | state | CPU s at tt |
|---|---|---|---|---|---|---|
| amplitude_8mv, _tt | acquire_8mv | 168.27 to 237.71 mVpp | 202.4 | 191.4 (ss_hot), 226.2 (ss_cold) | met | 81 |
| amplitude_200mv, _tt | acquire_200mv | 168.27 to 237.71 mVpp | 209.7 | 181.7 (ff_hot), 227.0 (ss_cold) | met | 78 |
| startup_8mv | acquire_8mv | ≤ 498.4 ns | 337 | 461 (ff_hot) | met | |
| startup_200mv | acquire_200mv | ≤ 498.4 ns | 271 | 411 (ss_hot) | met | |
| ddj_8mv | acquire_8mv | ≤ 0.15 UI | 0.0009 | 0.0017 (ss_hot) | met | |
| ddj_200mv | acquire_200mv | ≤ 0.15 UI | 0.0014 | 0.0024 (ss_hot) | met | |
| bandwidth, bandwidth_900 | ac_maxgain | ≥ 750 MHz (900 stretch) | 1282 | 1033 (ss_hot) | met, schematic only | 4 |
| gain_range | gain_range | ≥ 30 dB | 94.7 | 69.9 (ss_hot) | met | 2 |
| gain_range_mc | gain_range | ≥ 30 dB, 40 samples at 1.62 V | | 72.2 | met | |
| offset_mc | offset | ≤ 15 mV, 40 samples at 1.62 V | | 7.6 mV in 38 samples, 2 give no value | open | 3 |
| settle_up | agc_step | ≤ 400 ns | 41 | 136 (ss_hot) | met | 122 |
| overshoot_up | agc_step | ≤ 2 dB | 0.11 | 1.26 (ff_cold) | met | |
| settle_down | agc_step | ≤ 400 ns | 211 | 362 (ff_hot) | met | |
| overshoot_down | agc_step | ≤ 2 dB | 0.10 | 0.38 (ff_hot) | met | |
| supply_current | acquire_200mv | ≤ 25 mA | 15.2 | | met | |
| agc_loop_8mv | agc_loop_8mv | ≥ 45 deg | 64.7 | 57.6 (ss_cold) | met | 100 |
| agc_loop_200mv | agc_loop_200mv | ≥ 45 deg | 50.6 | 32.3 (ss_cold), 32.6 (ff_cold) | open | 97 |
| offset_loop | offset_loop | ≥ 45 deg | 91.1 | 90.0 (ss_cold) | met | 2 |
| bias_startup | bias_startup | ≤ 500 ns | 102 | 179 (ss_hot) | met | 23 |
| model_agreement | none | ≤ 0.8 dB | | | not built | |

The project's own rows are below.

| row | bench | limit | tt | worst (corner) | state | CPU s at tt |
|---|---|---|---|---|---|---|
| offset_min_gain_mc | offset | ≤ 15 mV, 40 samples at 1.62 V | | 9.2 | met | |
| outbuf_ceiling | outbuf_ceiling | ≥ 450 mVpp | 588 | 564 (ff_hot) | met | 1 |
| pa1_margin | gain_range | ≥ 50 mV | 410 | 296 (ff_hot) | met | |
| amplitude_20mv | acquire_20mv | 168.27 to 237.71 mVpp | 204.1 | 172.6 (ff_hot) | met | 67 |
| amplitude_8mv_mc | acquire_8mv | 168.27 to 237.71 mVpp, 10 samples | | 101.6, 1 gives no value | open | |
| ddj_8mv_mc | acquire_8mv | ≤ 0.15 UI, 10 samples | | 0.245, 1 gives no value | open | |
| ddj_20mv_mc | acquire_20mv | ≤ 0.15 UI, 10 samples | | 0.309 | open | |
| offset_8mv_mc | acquire_8mv | ≤ 15 mV, 10 samples | | 67.4, 1 gives no value | open | |
| offset_20mv_mc | acquire_20mv | ≤ 15 mV, 10 samples | | 59.9 | open | |

The Monte Carlo rows after acquisition are the main weakness of this cut. Mismatch between the
steering and shunt pairs leaves an offset at intermediate gain that the offset loops, with their
corner under 100 kHz, cannot remove within the 0.6 us run. The detector moves only about 9 mV
between zero input and the target amplitude, so its own mismatch spreads the regulated amplitude.
`doc/design_notes.rst` gives the attempts made so far.

The figure below shows the typical acquisition at 8 and 200 mVpp and the eye at 8 mVpp (`make
plots`, acquire_8mv and acquire_200mv at tt, schematic).

![Acquisition](doc/plots/acquisition.png)
![Eye at 8 mVpp](doc/plots/eye_8mv.png)

Runs recorded outside CI are below (schematic).

| run | make target | result |
|---|---|---|
| acquire_vref250 at ss_cold | `vref250` | 299.8 mVpp after 262 ns, under the OUTBUF ceiling |
| crossings: ss_cold, ff at 85 C and 1.62 V, ss cold with low passives, ff hot with high passives | `crossings` | every row of bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and acquire_200mv met. Lowest amplitude 187.7 mVpp (200 mVpp input, ff hot with high passives), lowest ceiling 523 mVpp (ff at 1.62 V) |
| 10-sample Monte Carlo of acquire_200mv and agc_step at tt | `mc10` | acquire_200mv 99.9 to 243.9 mVpp. agc_step settle_up 41 to 494 ns, overshoot_up 0.18 to 3.84 dB, overshoot_down up to 11.7 dB, and in sample 8 the down step does not reach 90 % |

## 4. Use

The project needs `ngspice` and the sign-off command `signoff` on the path, the SKY130 kit under
`PDK_ROOT`, and Python 3 with venv. `signoff` is the project's sign-off. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the Python packages into build/venv and runs the typical acquisition at 8 and 200 mVpp, printing the figures |
| `make test` | builds from source (stimulus check, device tables, sizing), runs pytest, then `signoff run` on each configuration in signoff/ |
| `make plots` | redraws the PNG files in doc/plots from the typical runs |
| `make records` | the recorded runs outside CI (mc10, vref250, crossings), configured in mk/records.toml |

`.ci/run` installs what it needs and calls `make test`. The whole CI run took CI_TIME on this
machine (8 cores), of which `signoff run` took 3 min 35 s.
