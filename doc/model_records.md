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
| tt | 8 | 171.7 | 770 | 0.0372 | 179.4 | 215.9 | 3.6 | 0 of 32767 | met |
| ss_cold | 8 | 180.0 | 766 | 0.0421 | 192.2 | 273.0 | 5.2 | 0 of 32767 | met |
| ff_hot | 8 | 174.6 | 776 | 0.0304 | 178.6 | 413.5 | 1.8 | 0 of 32767 | met |
| tt | 200 | 137.6 | 649 | 0.1882 | 181.4 | 861.3 | 48.9 | 0 of 32767 | **missed**: DDJ 0.1882 UI, over 0.15 |
| ss_cold | 200 | 145.1 | 597 | 0.2543 | 195.8 | 861.4 | 64.8 | 0 of 32767 | **missed**: DDJ 0.2543 UI, over 0.15 |
| ff_hot | 200 | 161.5 | 751 | 0.0609 | 178.9 | 860.9 | 16.4 | 0 of 32767 | met |
<!-- model_records.py eyes: end -->

![PRBS-15 eyes on the model](plots/model_eyes.png)

At 200 mVpp the eye runs carry an output offset at the start of the window (16 to 65 mV in the
table), and its decay through the window sets their DDJ. The model's chain is linear up to the
output limit, so in the first nanoseconds after en rises, at maximum gain, its last pole swings
about 10 V, and the offset high-pass (highpass_hz, 20 to 50 kHz in these fits) takes up the
imbalance of the first bits. PRBS-15 from its all-ones seed begins with 15 ones. The offset then
decays with the high-pass time constant of 3.2 to 8 us. The transistor chain limits in every stage
and runs its offset loops fast for about 300 ns after the bias comes up, but PRBS-15 has not been
run on the transistors, so the DDJ misses at 200 mVpp stand as model figures. The same offset makes
measure.py's 8-bit envelope read the long runs of equal bits as out of band, which is why
acquisition at 200 mVpp reads about 861 ns at every corner.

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
| 8.00 | 179.3 | 218.0 | 0.0008 | met |
| 10.07 | 179.3 | 207.9 | 0.0007 | met |
| 12.68 | 179.3 | 198.7 | 0.0006 | met |
| 15.96 | 179.3 | 190.6 | 0.0005 | met |
| 20.10 | 179.3 | 186.1 | 0.0005 | met |
| 25.30 | 179.3 | 183.8 | 0.0005 | met |
| 31.85 | 179.3 | 183.4 | 0.0007 | met |
| 40.09 | 179.3 | 183.9 | 0.0009 | met |
| 50.48 | 179.3 | 185.9 | 0.0011 | met |
| 63.55 | 179.3 | 188.0 | 0.0014 | met |
| 80.00 | 179.3 | 189.2 | 0.0018 | met |
| 100.71 | 179.3 | 189.7 | 0.0023 | met |
| 126.79 | 179.3 | 190.6 | 0.0030 | met |
| 159.62 | 179.3 | 192.2 | 0.0038 | met |
| 200.00 | 179.3 | 193.8 | 0.0048 | met |
<!-- model_records.py sweep: end -->

![Acquisition sweep on the model](plots/model_sweep.png)
