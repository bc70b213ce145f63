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
| tt | 8 | 189.0 | 770 | 0.0376 | 197.1 | 188.5 | 4.5 | 0 of 32767 | met |
| ss_cold | 8 | 196.7 | 766 | 0.0429 | 208.5 | 251.2 | 6.0 | 0 of 32767 | met |
| ff_hot | 8 | 190.7 | 775 | 0.0311 | 195.4 | 334.2 | 2.4 | 0 of 32767 | met |
| tt | 200 | 188.3 | 769 | 0.0382 | 197.1 | 212.7 | 4.8 | 0 of 32767 | met |
| ss_cold | 200 | 194.3 | 764 | 0.0453 | 208.5 | 283.6 | 7.4 | 0 of 32767 | met |
| ff_hot | 200 | 189.3 | 774 | 0.0320 | 195.4 | 212.1 | 3.0 | 0 of 32767 | met |
<!-- model_records.py eyes: end -->

![PRBS-15 eyes on the model](plots/model_eyes.png)

The model holds no device offsets, so the output offset at 1.0 us comes from the offset loop's
high-pass (highpass_hz, 20 to 50 kHz in these fits), which takes up the imbalance of the first bits.
PRBS-15 from its all-ones seed begins with 15 ones. The model's soft limit stands ahead of the
high-pass, so the chain's swing at maximum gain after en rises stays within the output ceiling.
Before that, the 200 mVpp eyes carried 16 to 65 mV of offset and missed DDJ (design note 31).
PRBS-15 has not been run on the transistors, so these eyes are model figures only.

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
| 8.00 | 196.5 | 204.9 | 0.0011 | met |
| 10.07 | 196.5 | 180.8 | 0.0011 | met |
| 12.68 | 196.5 | 179.7 | 0.0011 | met |
| 15.96 | 196.5 | 180.2 | 0.0011 | met |
| 20.10 | 196.5 | 181.2 | 0.0011 | met |
| 25.30 | 196.5 | 182.8 | 0.0012 | met |
| 31.85 | 196.5 | 184.6 | 0.0013 | met |
| 40.09 | 196.5 | 186.5 | 0.0014 | met |
| 50.48 | 196.5 | 188.5 | 0.0015 | met |
| 63.55 | 196.5 | 190.5 | 0.0016 | met |
| 80.00 | 196.5 | 192.5 | 0.0017 | met |
| 100.71 | 196.5 | 194.4 | 0.0017 | met |
| 126.79 | 196.5 | 196.5 | 0.0017 | met |
| 159.62 | 196.5 | 198.8 | 0.0018 | met |
| 200.00 | 196.5 | 202.0 | 0.0018 | met |
<!-- model_records.py sweep: end -->

![Acquisition sweep on the model](plots/model_sweep.png)
