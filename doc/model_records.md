# Minga model records

The runs below are too long for the transistor benches, so they run on the Verilog-A model of Minga
(model/minga_agc.va, compiled with OpenVAF). Every figure here is a model figure. The model takes
its parameters at each corner from block runs of the transistor cells at that corner: the bench
model_params of mk/records.toml (`make model-params`) fits them with py/minga/model_agreement.py and
writes them to build/records/model_params/spec/model_params/CORNER/model.params, which the records
read. No record gates CI.

Each model deck is built as the acquisition benches are. The source is 100 ohm differential (50 ohm
each side) with 60 ps edges at 1.0 V common mode, vref is 0.2 V, en is low at the operating point
and is raised at 2 ns, and the output drives 100 ohm differential with 100 fF per side. The PWL
sources are written into the run folders under build/records by py/minga/stimulus.py. With three
ngspice runs at once, one thread each, the fit takes about 3 minutes for its three corners, the
eyes about 4 minutes and the sweep about 10 seconds.

## 1. PRBS-15 eyes

`make eyes` runs PRBS-15 NRZ at 1.25 Gb/s at 8 and 200 mVpp input at tt, ss_cold and ff_hot. Each
run lasts 27.2 us. The eye is measured from 1.0 us on, after acquisition, over one whole PRBS-15
period (32767 bits). The figures are defined in the table below.

| figure | definition |
|---|---|
| eye height | Each bit is decided by the sign of vout at its centre on the bit grid fitted to the crossings of the window. At each of 81 sampling phases across the UI, the opening is the lowest one less the highest zero. The eye height is the largest opening. |
| eye width | The UI less the peak-to-peak spread of the zero crossings about the bit grid, which is the horizontal opening at zero |
| DDJ | The peak-to-peak spread of the zero crossings about the best-fit bit grid, in UI, as measure.py gives ddj_ui |
| amplitude | Mean of ones less mean of zeros at the bit centres of the window |
| acquisition | measure.py's acquire_ns over the 127 bits before 1.0 us |
| offset at 1.0 us | measure.py's vos_mv over the same bits |
| bit errors | Decided bits against the sent PRBS-15, at the latency of 0 to 16 bits with the fewest mismatches |

A run misses when acquisition ends after 1.0 us, the amplitude leaves the band of the
specification's rows amplitude_8mv and amplitude_200mv, DDJ exceeds the bound of ddj_8mv and
ddj_200mv, or any bit is wrong. The bounds are read from signoff/minga.limits.toml.

<!-- model_records.py eyes: begin -->
The table below gives the figures of every eye run.

| corner | input (mVpp) | eye height (mV) | eye width (ps) | DDJ (UI) | amplitude (mVpp) | acquisition (ns) | offset at 1.0 us (mV) | bit errors | state |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 168.7 | 730 | 0.0873 | 197.7 | 249.6 | 10.7 | 0 of 32767 | met |
| ss_cold | 8 | 171.8 | 713 | 0.1088 | 208.8 | 386.1 | 11.0 | 0 of 32767 | met |
| ff_hot | 8 | 171.1 | 745 | 0.0691 | 195.7 | 306.4 | 11.2 | 0 of 32767 | met |
| tt | 200 | 168.2 | 730 | 0.0874 | 197.7 | 220.4 | 10.9 | 0 of 32767 | met |
| ss_cold | 200 | 170.8 | 713 | 0.1087 | 208.8 | 388.2 | 11.3 | 0 of 32767 | met |
| ff_hot | 200 | 171.5 | 744 | 0.0700 | 195.7 | 232.2 | 12.4 | 0 of 32767 | met |
<!-- model_records.py eyes: end -->

![PRBS-15 eyes on the model](plots/model_eyes.png)

The model holds no device offsets, and it models the offset cancellation as one high-pass about
the chain (highpass_hz, 0.53 to 0.95 MHz in these fits, from the VGA offset loop). The chain offset
loop, which senses the detector's envelopes and stores no data, is not in the model. PRBS-15 has
low-frequency content near that corner, so the model's eyes carry baseline wander, 0.069 to
0.109 UI of DDJ and 10.7 to 12.4 mV of offset at 1.0 us. These are the model's figures and are
pessimistic for the transistors, which read 0.017 to 0.035 UI and 2.2 to 2.7 mV with PRBS-15 at
8 mVpp over the corners (acquire_prbs15_8mv, CI run, extracted core). PRBS-15 from its all-ones
seed begins with 15 ones. The model's soft limit stands ahead of the high-pass, so the chain's
swing at maximum gain after en rises stays within the output ceiling.

## 2. Acquisition sweep

`make sweep` runs PRBS-7 acquisitions of 0.6 us from an empty hold capacitor at tt, as acquire_8mv
does on the transistors, from 8 to 200 mVpp of input in 2 dB steps. The last step is 1.96 dB, so
that the sweep ends at 200 mVpp. vout_mvpp, acquire_ns and ddj_ui are measure.py's figures over the
last 127 bits. A level misses when vout_mvpp leaves 168.27 to 237.71 mVpp or acquire_ns exceeds
498.4 ns, the bounds of the specification's rows amplitude_8mv and startup_8mv.

<!-- model_records.py sweep: begin -->
The table below gives the figures at every input level.

| input (mVpp) | vout_mvpp | acquire_ns | ddj_ui | state |
|---|---|---|---|---|
| 8.00 | 197.4 | 191.2 | 0.0124 | met |
| 10.07 | 197.4 | 189.6 | 0.0125 | met |
| 12.68 | 197.4 | 189.8 | 0.0127 | met |
| 15.96 | 197.4 | 191.1 | 0.0130 | met |
| 20.10 | 197.4 | 193.0 | 0.0134 | met |
| 25.30 | 197.4 | 213.3 | 0.0139 | met |
| 31.85 | 197.4 | 219.8 | 0.0143 | met |
| 40.09 | 197.4 | 223.2 | 0.0147 | met |
| 50.48 | 197.4 | 225.4 | 0.0150 | met |
| 63.55 | 197.4 | 228.6 | 0.0154 | met |
| 80.00 | 197.4 | 232.1 | 0.0158 | met |
| 100.71 | 197.4 | 234.2 | 0.0160 | met |
| 126.79 | 197.4 | 236.9 | 0.0162 | met |
| 159.62 | 197.4 | 239.3 | 0.0162 | met |
| 200.00 | 197.4 | 241.6 | 0.0161 | met |
<!-- model_records.py sweep: end -->

![Acquisition sweep on the model](plots/model_sweep.png)
