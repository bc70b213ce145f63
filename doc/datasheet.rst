=============================
Minga AGC amplifier datasheet
=============================

1. Description
--------------

Minga is an automatic gain control amplifier for the receive path of a 1.25 Gb/s serial link in
SKY130, built with nfet_01v8 and pfet_01v8 only. It is placed between the transimpedance amplifier
and the clock-and-data recovery, and it regulates its differential output at 200 mVpp for 8 to
200 mVpp of NRZ input, a span of 28 dB.

The gain is set by a push-pull variable gain amplifier (VGA). A common-source input pair (T1) runs
at a fixed tail current, a common-gate steering pair (T2, driven by vc1) passes its current into
res_high_po loads, and a shunt pair (T3, driven by vc2) diverts part of it to vdd. The VGA gain is
gm1·RL/(1 + gm3/gm2). Because the bias of the input pair does not move with gain, jitter and
compression are the same for the weakest and the strongest input. Three identical post amplifiers
(PA1 to PA3) and an output buffer (OUTBUF) follow the VGA. The tails of the VGA and the post
amplifiers come from a constant-gm reference, so each stage gain is set by a resistor ratio.

A preamplifier on the output pins drives two peak detectors, whose peaks are summed on hold
capacitors (vpk) and compared with a matched replica driven at vref (vrp). A transconductance
integrator (ERRAMP) turns the difference into the control voltage vc, which is clamped at both
ends of its swing. The control block (CTRL) splits vc into vc1 and vc2 about a midpoint taken from
a replica of the VGA stack, and a higher vc gives more gain. Two low-pass offset loops remove DC
offset. The VGA loop senses the mean of the VGA output (a1) and corrects at the input-pair drains
(xp, xn), and the chain loop senses the midpoint of the detector's top and bottom envelopes and
corrects at the PA1 output (a2).

The blocks and their signals are shown below.

::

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

Every block is a hand-written SPICE cell in ``cells/``, and the IP is the subcircuit minga_agc in
``netlist/minga_agc.spice``. minga_vga and minga_post (PA1 to PA3) are drawn, and every testbench
of the chain simulates their extraction. The other blocks are simulated from their schematics
with junction areas and wire-load estimates.

2. Pins
-------

The pins of minga_agc are listed below in port order.

==========  =========  ========================================================
Pin         Direction  Description
==========  =========  ========================================================
inp, inn    input      NRZ data, DC-coupled, from a 100 ohm differential source
outp, outn  output     Regulated differential output
vref        input      Amplitude reference, referred to vss
ibias       input      Bias current into the pin
en          input      Enable, active high
vdd         supply     Supply
vss         supply     Ground
==========  =========  ========================================================

The regulated differential output in mVpp follows vref in mV. While en is low the bias is cut
and the AGC loop is held in reset (section 6).

3. Operating conditions
-----------------------

Minga is characterized over the conditions below. The rows of section 4 are held at the corners
of section 4.1, which combine the ends of the supply and temperature ranges with the process and
passive corners, at 8, 20 and 200 mVpp of input.

==========================  ====  ====  ====  ====  ======================
Parameter                   Min   Typ   Max   Unit  Note
==========================  ====  ====  ====  ====  ======================
Supply voltage (vdd)        1.62  1.8   1.98  V
Temperature                 -40   27    85    C
Data rate                         1.25        Gb/s  NRZ with 60 ps edges
Input amplitude             8           200   mVpp  differential
Input common mode           0.95  1.0   1.05  V
Amplitude reference (vref)  150   200   250   mV    see below
Bias current (ibias)              100         uA    into the pin
Source impedance                  100         ohm   differential
Load resistance                   100         ohm   differential
Load capacitance                  100         fF    each output pin to vss
==========================  ====  ====  ====  ====  ======================

The input common mode range is held by the rows amplitude_8mv_cm, startup_8mv_cm,
amplitude_200mv_cm and startup_200mv_cm at 0.95 and 1.05 V. Both ends of the vref range were run
at every corner outside CI (section 9), and both regulate within 1.5 dB of vref with acquisition
within the start-up limit.

4. Electrical characteristics
-----------------------------

4.1 Corners
~~~~~~~~~~~

The five corners are listed below. The Monte Carlo rows use fixed seeds at tt, with the sample
count and the supply given in the conditions of each row.

=======  =======  =======  ===============  ========================
Corner   Process  vdd (V)  Temperature (C)  Resistors and capacitors
=======  =======  =======  ===============  ========================
tt       tt       1.8      27               typical
ss_hot   ss       1.62     85               high
ss_cold  ss       1.62     -40              high
ff_hot   ff       1.98     85               low
ff_cold  ff       1.98     -40              low
=======  =======  =======  ===============  ========================

4.2 Characteristics
~~~~~~~~~~~~~~~~~~~

Min and Max span every corner, sample and condition of a row, and Typ is its value at tt. A row
held at tt alone gives Typ only, and a Monte Carlo row gives no Typ. The limit of the first table
is the specification's and that of the second table is the project's own. In the netlist column,
extracted core means that minga_vga and minga_post are simulated from their Magic extraction,
with parallel fingers merged, and the other blocks from their schematics. vcm_shift moves the
input common mode from 1.0 V. A row in the state open, listed is not met yet and stands in
``signoff/pending``.

The two tables are written by ``make results`` (``py/minga/results.py``) from the report of the
last ``signoff run signoff/minga.toml``. The tables below come from the clean-clone CI run of
commit 7dc2a82.

.. results.py: begin

The rows of the specification are listed below.

==================  =======  =======  =======  ================  ====  ==========================  ===============  ==============  ============
Row                 Min      Typ      Max      Limit             Unit  Conditions                  Bench            Netlist         State
==================  =======  =======  =======  ================  ====  ==========================  ===============  ==============  ============
amplitude_8mv_tt             193.3             168.27 to 237.71  mVpp  tt                          acquire_8mv      extracted core  met
amplitude_8mv       187.0    193.3    198.4    168.27 to 237.71  mVpp  every corner                acquire_8mv      extracted core  met
amplitude_200mv_tt           195.9             168.27 to 237.71  mVpp  tt                          acquire_200mv    extracted core  met
amplitude_200mv     190.5    195.9    209.8    168.27 to 237.71  mVpp  every corner                acquire_200mv    extracted core  met
startup_8mv         227.7    272.7    318.5    ≤ 498.4           ns    every corner                acquire_8mv      extracted core  met
startup_200mv       263.6    298.7    335.5    ≤ 498.4           ns    every corner                acquire_200mv    extracted core  met
ddj_8mv             0.00687  0.0104   0.0148   ≤ 0.15            UI    every corner                acquire_8mv      extracted core  met
ddj_200mv           0.00514  0.00671  0.00974  ≤ 0.15            UI    every corner                acquire_200mv    extracted core  met
bandwidth           922.9    1114.7   1413.7   ≥ 750             MHz   every corner                ac_maxgain       extracted core  met
bandwidth_900       922.9    1114.7   1413.7   ≥ 900             MHz   every corner                ac_maxgain       extracted core  met, stretch
gain_range          45.8     47.6     50.4     ≥ 30              dB    every corner                gain_range       extracted core  met
gain_range_mc       46.8              48.3     ≥ 30              dB    40 samples at tt, vdd 1.62  gain_range       extracted core  met
offset_mc           0.0443            7.2      ≤ 15              mV    40 samples at tt, vdd 1.62  offset           extracted core  met
settle_up           39.9     81.4     81.4     ≤ 400             ns    every corner                agc_step         extracted core  met
overshoot_up        0.084    0.804    0.824    ≤ 2               dB    every corner                agc_step         extracted core  met
settle_down         123.5    173.9    261.6    ≤ 400             ns    every corner                agc_step         extracted core  met
overshoot_down      0.0601   0.167    0.306    ≤ 2               dB    every corner                agc_step         extracted core  met
supply_current               16.2              ≤ 25              mA    tt                          acquire_200mv    extracted core  met
agc_loop_8mv        81.7     84.6     87.5     ≥ 45              deg   every corner                agc_loop_8mv     extracted core  met
agc_loop_200mv      78.1     79.1     83.8     ≥ 45              deg   every corner                agc_loop_200mv   extracted core  met
offset_loop         68.2     75.4     84.0     ≥ 45              deg   every corner                offset_loop      extracted core  met
bias_startup        30.7     32.5     46.9     ≤ 500             ns    every corner                bias_startup     schematic       met
model_agreement     0.0827   0.0827   0.732    ≤ 0.8             dB    every corner                model_agreement  extracted core  met
==================  =======  =======  =======  ================  ====  ==========================  ===============  ==============  ============

The project holds the further rows below.

=========================  =======  =======  ======  ================  ===========  ===================================  =======================  ==============  ============
Row                        Min      Typ      Max     Limit             Unit         Conditions                           Bench                    Netlist         State
=========================  =======  =======  ======  ================  ===========  ===================================  =======================  ==============  ============
offset_min_gain_mc         0.141             4.2     ≤ 15              mV           40 samples at tt, vdd 1.62           offset                   extracted core  met
outbuf_ceiling             564.0    584.4    608.0   ≥ 450             mVpp         every corner                         outbuf_ceiling           extracted core  met
pa1_margin                 294.3    414.0    537.7   ≥ 50              mV           every corner                         gain_range               extracted core  met
gain_headroom              9.2      14.1     16.3    ≥ 6               dB           every corner                         gain_range               extracted core  met
ddj_8mv_mc                 0.0107            0.0493  ≤ 0.15            UI           10 samples at tt                     acquire_8mv              extracted core  met
ddj_20mv_mc                0.00979           0.0572  ≤ 0.15            UI           10 samples at tt                     acquire_20mv             extracted core  met
amplitude_8mv_mc           177.6             217.5   168.27 to 237.71  mVpp         10 samples at tt                     acquire_8mv              extracted core  met
offset_8mv_mc              1.6               11.0    ≤ 15              mV           10 samples at tt                     acquire_8mv              extracted core  met
offset_20mv_mc             0.0917            11.8    ≤ 15              mV           10 samples at tt                     acquire_20mv             extracted core  met
offset_step_up             0.00907  0.454    1.3     ≤ 15              mV           every corner                         agc_step                 extracted core  met
offset_step_down           0.047    0.513    1.3     ≤ 15              mV           every corner                         agc_step                 extracted core  met
amplitude_20mv             186.0    194.2    198.9   168.27 to 237.71  mVpp         every corner                         acquire_20mv             extracted core  met
edge_peak_200mv            1.8      3.0      6.7     ≤ 20              mV           every corner                         acquire_200mv            extracted core  met
detector_decay             1.7      2.1      2.7     ≥ 0.3             V/us         every corner                         detector_fit             extracted core  met
reenable_amplitude         186.4    193.0    198.0   168.27 to 237.71  mVpp         every corner                         reenable_8mv             extracted core  met
reenable_startup           220.7    244.2    283.0   ≤ 498.4           ns           every corner                         reenable_8mv             extracted core  met
power_down_current         46.0     55.0     77.4    ≤ 100             uA           every corner                         reenable_8mv             extracted core  met
amplitude_8mv_cm           187.0             198.4   168.27 to 237.71  mVpp         every corner, vcm_shift -0.05, 0.05  acquire_8mv              extracted core  met
startup_8mv_cm             227.5             318.5   ≤ 498.4           ns           every corner, vcm_shift -0.05, 0.05  acquire_8mv              extracted core  met
amplitude_200mv_cm         190.5             210.1   168.27 to 237.71  mVpp         every corner, vcm_shift -0.05, 0.05  acquire_200mv            extracted core  met
startup_200mv_cm           263.3             335.6   ≤ 498.4           ns           every corner, vcm_shift -0.05, 0.05  acquire_200mv            extracted core  met
headroom                   52.3     91.6     91.6    ≥ 50              mV           every corner                         headroom                 extracted core  met
headroom_cm                48.8              91.6    ≥ 50              mV           every corner, vcm_shift -0.05, 0.05  headroom                 extracted core  open, listed
amplitude_toggle_8mv       200.5    211.2    223.2   168.27 to 237.71  mVpp         every corner                         acquire_toggle_8mv       extracted core  met
amplitude_runs_8mv         190.2    193.9    197.2   168.27 to 237.71  mVpp         every corner                         acquire_runs_8mv         extracted core  met
amplitude_prbs15_8mv       182.5    192.6    197.8   168.27 to 237.71  mVpp         every corner                         acquire_prbs15_8mv       extracted core  met
startup_prbs15_8mv         299.0    322.8    392.0   ≤ 498.4           ns           every corner                         acquire_prbs15_8mv       extracted core  met
ddj_prbs15_8mv             0.0154   0.0248   0.0337  ≤ 0.15            UI           every corner                         acquire_prbs15_8mv       extracted core  met
offset_prbs15_8mv          2.1      2.3      2.6     ≤ 15              mV           every corner                         acquire_prbs15_8mv       extracted core  met
amplitude_prbs15_late_8mv  189.5    200.4    206.1   168.27 to 237.71  mVpp         every corner                         acquire_prbs15_late_8mv  extracted core  met
startup_prbs15_late_8mv    214.4    223.1    301.0   ≤ 498.4           ns           every corner                         acquire_prbs15_late_8mv  extracted core  met
ddj_prbs15_late_8mv        0.0437   0.0674   0.0856  ≤ 0.15            UI           every corner                         acquire_prbs15_late_8mv  extracted core  met
offset_prbs15_late_8mv     7.7      11.4     13.5    ≤ 15              mV           every corner                         acquire_prbs15_late_8mv  extracted core  met
amplitude_prbs15_200mv     191.1    196.1    209.9   168.27 to 237.71  mVpp         every corner                         acquire_prbs15_200mv     extracted core  met
startup_prbs15_200mv       246.9    281.7    346.7   ≤ 498.4           ns           every corner                         acquire_prbs15_200mv     extracted core  met
ddj_prbs15_200mv           0.0145   0.0181   0.0264  ≤ 0.15            UI           every corner                         acquire_prbs15_200mv     extracted core  met
offset_prbs15_200mv        2.4      2.6      3.0     ≤ 15              mV           every corner                         acquire_prbs15_200mv     extracted core  met
amplitude_idle_20mv        185.5    194.0    198.6   168.27 to 237.71  mVpp         every corner                         idle_then_20mv           extracted core  met
startup_idle_20mv          202.1    210.9    256.3   ≤ 498.4           ns           every corner                         idle_then_20mv           extracted core  met
ddj_idle_20mv              0.00562  0.00982  0.0143  ≤ 0.15            UI           every corner                         idle_then_20mv           extracted core  met
offset_idle_20mv           0.106    0.532    1.3     ≤ 15              mV           every corner                         idle_then_20mv           extracted core  met
amplitude_idle_200mv       190.3    195.9    209.8   168.27 to 237.71  mVpp         every corner                         idle_then_200mv          extracted core  met
startup_idle_200mv         209.6    234.0    282.2   ≤ 498.4           ns           every corner                         idle_then_200mv          extracted core  met
ddj_idle_200mv             0.00435  0.00639  0.01    ≤ 0.15            UI           every corner                         idle_then_200mv          extracted core  met
offset_idle_200mv          0.0363   0.422    1.2     ≤ 15              mV           every corner                         idle_then_200mv          extracted core  met
offset_prbs15_200mv_mc     0.0674            5.9     ≤ 15              mV           10 samples at tt                     acquire_prbs15_200mv     extracted core  met
offset_prbs15_late_8mv_mc  7.5               14.9    ≤ 15              mV           10 samples at tt                     acquire_prbs15_late_8mv  extracted core  met
ddj_prbs15_late_8mv_mc     0.0532            0.0824  ≤ 0.15            UI           10 samples at tt                     acquire_prbs15_late_8mv  extracted core  met
ddj_prbs15_200mv_mc        0.0125            0.0281  ≤ 0.15            UI           10 samples at tt                     acquire_prbs15_200mv     extracted core  met
offset_idle_20mv_mc        0.657             4.7     ≤ 15              mV           10 samples at tt                     idle_then_20mv           extracted core  met
ddj_idle_20mv_mc           0.0085            0.0235  ≤ 0.15            UI           10 samples at tt                     idle_then_20mv           extracted core  met
noise_q_8mv                11.7     14.1     19.8    ≥ 9.95                         every corner                         noise                    extracted core  met
noise_density_100m         2.7      3.2      3.4     ≤ 10              nV/sqrt(Hz)  every corner                         noise                    extracted core  met
supply_gain_max            0.0791   0.109    0.15    ≤ 0.2             dB           every corner                         supply_gain              extracted core  met
supply_gain_mid            0.0639            0.142   ≤ 0.2             dB           every corner, vc_place 0.5           supply_gain              extracted core  met
=========================  =======  =======  ======  ================  ===========  ===================================  =======================  ==============  ============

.. results.py: end

bandwidth_900 is the specification's stretch row and gates nothing.

4.3 Typical curves
~~~~~~~~~~~~~~~~~~

Figure 1 shows acquisition from power-down at tt. The envelope first rises to the output buffer's
ceiling while vc sits at the top of its swing, and the integrator then cuts the gain until the
detector balances against the replica. The grey band is the 1.5 dB window of the amplitude rows.
Figures 1 to 4 were drawn from the cells of commit fa6a42a, before the changes of design notes 37 to
39, and were not drawn again.

.. figure:: plots/acquisition.png

   Figure 1. Envelope and vc during acquisition at 8 and 200 mVpp, PRBS-7, en rising at 2 ns.
   acquire_8mv and acquire_200mv at tt, extracted core (make typical).

Figure 2 shows the eye over the last 127 bits at 8 mVpp, the input at which the chain runs at its
highest gain.

.. figure:: plots/eye_8mv.png

   Figure 2. Eye after acquisition at 8 mVpp, PRBS-7. acquire_8mv at tt, extracted core
   (make typical).

Figure 3 shows the chain gain against vc, with vc forced on minga_chain and the VGA offset loop
closed. The dots mark the ends of the integrator's clamped swing, read from minga_erramp driven
into each clamp. At the bottom of the swing the gain at 625 MHz lies far above that at 10 MHz,
because the edges feed through T2, and the gain range is the lower of the two ranges. The
figures read from the curves are listed below, with the 625 MHz gain at the bottom in
parentheses. They agree with the gain_range rows of section 4.2.

=======  ==============  ================  ===================  ==========  ===============
Corner   vc swing (V)    Gain at top (dB)  Gain at bottom (dB)  Range (dB)  vc at 28 dB (V)
=======  ==============  ================  ===================  ==========  ===============
tt       0.051 to 0.599  42.1              -41.7 (-6.6)         47.6        0.357
ss_cold  0.045 to 0.567  43.7              -38.6 (-3.8)         46.0        0.322
ff_hot   0.058 to 0.641  37.1              -49.0 (-13.9)        50.2        0.432
=======  ==============  ================  ===================  ==========  ===============

.. figure:: plots/gain_curve.png

   Figure 3. Chain gain at 10 and 625 MHz and the control split against vc. gain_curve at tt,
   ss_cold and ff_hot, extracted core (make curves).

Figure 4 shows the small-signal response at maximum gain with zero input, where the loop rests
at the top of the vc swing. The extraction lowers the bandwidth by about 12 %, through the
wiring capacitance of the drawn cells. The -3 dB points are listed below.

======  ===================  ====================  ===============
Corner  Gain at 10 MHz (dB)  Extracted core (MHz)  Schematic (MHz)
======  ===================  ====================  ===============
tt      42.1                 1130.0                1281.7
ss_hot  44.5                 934.8                 1056.9
======  ===================  ====================  ===============

.. figure:: plots/ac_maxgain.png

   Figure 4. Differential gain from the source to the output pins at maximum gain. ac_curve at tt
   and ss_hot, extracted core (solid) and schematic (dashed) (make curves).

4.4 Noise
~~~~~~~~~

Noise is taken by .noise with no input, where the AGC loop rests at the top of the vc swing and
the chain runs at maximum gain, and with the chain offset loop held at its operating point as in
the small-signal testbenches. One differential source drives the pins through the 100 ohm source
resistance at 1.0 V common mode, so the input-referred density includes the source's own
1.29 nV/√Hz, and the pins drive the 100 ohm load with 100 fF per side. The output noise is
integrated from 1 MHz to 10 GHz, and the input-referred rms is that output rms over the gain at
100 MHz. For the Q at 8 mVpp, vc is held where the gain at 10 MHz is 27.96 dB, the gain that
brings 8 mVpp to 200 mVpp, and Q is the 100 mV half amplitude of the output over the rms output
noise at that gain. A bit error rate of 1e-12 needs a Q of 7.03.

The figures of the noise testbench are listed below (signoff sim at each corner, extracted core,
cells of commit ab64d14). The rows noise_density_100m and noise_q_8mv hold the density and the Q
at every corner.

=======  ===========================  ===================  ===================  =======================  ===========
Corner   Input density at 100 MHz     Output rms at        Input-referred rms   Output rms at the        Q at 8 mVpp
         (nV/√Hz)                     maximum gain (mV)    (uV)                 8 mVpp gain (mV)
=======  ===========================  ===================  ===================  =======================  ===========
tt       3.16                         13.19                107.8                7.12                     14.0
ss_hot   3.38                         17.75                109.4                8.64                     11.6
ss_cold  3.04                         14.10                98.1                 7.60                     13.2
ff_hot   3.20                         8.21                 118.2                5.07                     19.7
ff_cold  2.74                         12.81                96.4                 6.34                     15.8
=======  ===========================  ===================  ===================  =======================  ===========

At maximum gain the VGA input pair gives about half of the output noise power at tt, the source
a fifth, and the poly resistors 9 %. At the 8 mVpp gain the gain is 14 dB lower but the output
noise only 1.9 times lower, because the VGA loads, the steering pair and PA1, which follow the
gain split, then give about three quarters of it. MOS flicker noise makes up 21 to 23 % of the
output noise power at tt, at both gains.

The input-referred density against frequency at maximum gain is listed below. Below 10 MHz it
rises with the MOS flicker noise and with the VGA offset loop's high-pass near 0.7 MHz. The
testbench writes the whole curve, 50 points a decade from 1 MHz to 10 GHz, to
``noise_density.dat`` in its run folder (``spec/noise/CORNER/`` under the output folder of
``signoff sim`` or ``signoff run``), with the frequency in Hz and the input-referred and output
densities in nV/√Hz (columns en_nv and eo_nv).

=======  =====  ======  =======  =====  =====
Corner   1 MHz  10 MHz  100 MHz  1 GHz  2 GHz
=======  =====  ======  =======  =====  =====
tt       17.8   5.77    3.16     2.61   2.67
ss_hot   15.0   5.40    3.38     3.03   3.16
ss_cold  20.7   5.55    3.04     2.53   2.63
ff_hot   16.4   5.95    3.20     2.59   2.62
ff_cold  19.2   5.61    2.74     2.02   2.00
=======  =====  ======  =======  =====  =====

4.5 Supply sensitivity
~~~~~~~~~~~~~~~~~~~~~~

Above the AGC loop's crossover the gain is not corrected, so noise on vdd modulates the output
amplitude through the gain's own dependence on the supply. supply_gain holds vc against vss, puts
seven 5 mV tones from 1 MHz to 997 MHz on vdd and reads the amplitude modulation of a 200 MHz
carrier at 200 mVpp out (design note 37). The worst tone at each corner is listed below, at
maximum gain and with vc at the middle of its swing (signoff sim, extracted core). The rows
supply_gain_max and supply_gain_mid hold it to 0.2 dB per 10 mV.

=======  ========================  ==========  ========================  ==========
Corner   Maximum gain (dB/10 mV)   at (MHz)    Mid gain (dB/10 mV)       at (MHz)
=======  ========================  ==========  ========================  ==========
tt       0.105                     293         0.093                     997
ss_hot   0.136                     293         0.126                     97
ss_cold  0.147                     293         0.144                     997
ff_hot   0.078                     31          0.061                     997
ff_cold  0.093                     997         0.122                     1
=======  ========================  ==========  ========================  ==========

.. figure:: plots/supply_gain.png

   Figure 5. Amplitude modulation against supply frequency, vc held. supply_gain at tt, ss_cold
   and ff_hot, extracted core (make curves).

5. Loop dynamics
----------------

5.1 AGC loop
~~~~~~~~~~~~

The AGC loop is linear in amplitude near balance. The integrator has a 1.65 k zero resistor in
series with its 11 pF capacitor, and each hold capacitor is 1.2 pF. After a large rise of the
input the output sits at the output buffer's ceiling, so two paths act only on large errors. A
fast bleed mirrors the excess of vpk over vrp beyond about 30 mV onto both hold capacitors, and
an overload boost adds 0.75 of the excess of the vrp side over 1.5 times the vpk side to the
integrator's current. Neither adds anything near balance.

agc_step applies 20 mVpp, steps it to 200 mVpp at 0.85 us and back to 20 mVpp at 1.35 us, and ends
at 2.05 us. The settling time is the last time that the envelope lies outside 1 dB of its final
value, and the overshoot is its largest excursion past the final value once it has first reached
it. Both are held by the rows settle_up, overshoot_up, settle_down and overshoot_down, and are
given only if the segment's final value lies within 1 dB of the level held before the step up. The
20 mVpp segments are long enough that this level and the final one are both regulated, so
settle_down reads the same against either, within 1 ns at every corner. overshoot_up is read for
the step at 0.85 us only; it changes with the step's place in the data pattern, and other places
were seen to read higher in runs outside the project's records. The output offset over the last 127
bits of each segment is held by the project rows offset_step_up and offset_step_down. The 10-sample
Monte Carlo of agc_step at tt is recorded in section 9 (make mc10).

agc_loop_8mv and agc_loop_200mv measure the loop gain while the loop regulates on PRBS-7. The
integrator's output is broken from the control split's input, and six or seven tones of 1 mV are
injected in series between them. The loop gain at each tone is the returned signal over the
driving one, and the phase margin is read at the crossover, interpolated between the two tones
around it. The tones are odd multiples of the inverse of a window that holds a whole number of
PRBS-7 periods, so the pattern's ripple stays out of them (design note 36). No figure is given
when the crossover lies outside the tones or the loop does not regulate. The crossover and the
margin are listed below (signoff sim, extracted core, the cells of this datasheet).

=======  ====================  =================  ====================  =================
Corner   8 mVpp, crossover     8 mVpp, margin     200 mVpp, crossover   200 mVpp, margin
         (MHz)                 (deg)              (MHz)                 (deg)
=======  ====================  =================  ====================  =================
tt       1.88                  84.1               3.87                  77.8
ss_hot   1.58                  84.7               2.55                  83.0
ss_cold  2.43                  85.3               4.56                  78.6
ff_hot   0.98                  87.3               2.94                  78.8
ff_cold  3.06                  81.0               4.81                  76.6
=======  ====================  =================  ====================  =================

The loop is slower at 8 mVpp than at 200 mVpp, because 8 mVpp regulates near the knee of the
gain curve (figure 3), where the chain's slope is lower. The ratio of the crossovers is 3.0 at
ff_hot against 1.6 to 2.1 at the other corners. Both rows are met there, and the spread is listed
in ``signoff/pending`` as review:loop_speed.

5.2 Offset loops
~~~~~~~~~~~~~~~~

The chain loop (minga_offset_chain) senses the detector's two hold capacitors. pkp holds the top
of the preamplified output and pkn the top of its negative, so pkp − pkn is the midpoint of the
output's top and bottom envelopes, times the preamplifier gain. It does not depend on the ratio of
ones to zeros, so the loop runs at one rate at all times. A degenerated PMOS pair integrates
pkp − pkn on 3.2 pF returned to a reference fr, and f − fr steers a degenerated correction pair
at a2. The VGA loop (minga_offset) senses the mean of a1 through two gain stages and a low-pass,
and corrects at the input-pair drains, where its correction scales with the gain split as the
VGA's own offset does. At the five corners it takes up that offset within an idle line or an
acquisition, so the chain loop does not carry it into a change of gain.

offset_loop breaks both loops at the operating point (no data, maximum gain) by double injection
and prints the worse phase margin (row offset_loop). It prints no phase margin when either loop
has positive feedback or fails to cross unity gain. At idle the detector follows a small signal
linearly, so the chain loop is at its fastest there, and with data the compressed preamplifier
makes it about three times slower. Both loops are listed below from the run of section 4.2,
extracted core.

=======  =========================  =====================  ===========================  =======================
Corner   VGA loop unity gain (kHz)  VGA loop margin (deg)  Chain loop unity gain (MHz)  Chain loop margin (deg)
=======  =========================  =====================  ===========================  =======================
tt       717                        85.4                   4.05                         75.0
ss_hot   556                        86.5                   3.15                         75.3
ss_cold  1041                       78.5                   5.48                         68.3
ff_hot   495                        91.8                   1.98                         83.7
ff_cold  1010                       83.1                   5.41                         74.3
=======  =========================  =====================  ===========================  =======================

At power-up a transmission gate holds f at fr until about 100 ns after the bias comes up (110.9 to
131.3 ns after en at the five corners), when the detector has charged its hold capacitors. There
is no other timed event and no hand-over. The closed chain loop gives a small signal at idle a
high-pass corner near its unity gain, which data does not see, so the small-signal benches
(ac_maxgain, gain_range and the curves of section 3) take the data path with the chain loop held
at its operating point and open at AC. The output offset after acquisition is held by
offset_8mv_mc and offset_20mv_mc, with PRBS-15 by the acquire_prbs15 rows, after an idle line by
the idle_then rows, after each level step by offset_step_up and offset_step_down, and at the ends
of the gain range by offset_mc and offset_min_gain_mc (design note 33, "Offset cancellation on
the detector's envelopes").

6. Start-up and enable
----------------------

6.1 Power-down
~~~~~~~~~~~~~~

With en low, minga_bias cuts every bias output and grounds it, so no block mirror holds its gate
charge. The detector cuts the supply of its followers and empties both hold capacitors, and the
integrator resets vz to nhi through an NMOS switch, which puts vc at the top of its swing
(maximum gain). No reset device fights a live follower. The integrator's clamp divider (about
30 uA at tt), the control split's midpoint divider (about 9 uA) and the vref converter stay on,
so that vc is held at nhi. power_down_current is the supply current over the last 50 ns of
200 ns with en low, without the 100 uA of the ibias pin (reenable_8mv).

6.2 Enable
~~~~~~~~~~

The constant-gm reference is self-biased and carries a start-up circuit. bias_startup ramps vdd
with en low, raises and lowers en twice at steady vdd, and also ramps vdd with en high. The bias
is ready when every block current is within 10 % of its value in a live operating point at the
same corner, and the row bias_startup holds the longest such time. This testbench runs on the
schematic only.

After en rises the detector and the integrator stay in reset until a copy of their own bias
current has charged a small capacitor, about 40 ns after en. The acquisition testbenches start
with en low at the operating point and raise it at 2 ns, with no initial conditions. The
start-up rows hold the time after which the envelope stays within 1 dB of its final value, which
must come before the last 127 bits begin at 498.4 ns.

After power-up, hold en low for at least 10 us once vdd is within its range. The control split's
midpoint (vcf) is filtered by 200 k and 10 pF (about 2.4 us at tt with its divider, from the cell's
values) and is not preset by en, so with en tied to vdd, or raised soon after a fast supply ramp,
the output is outside the amplitude band at the end of the 0.6 us run and regulates only later.
This was seen in runs outside the project's records; no power-up sequence, with en tied to vdd or
held low, is among the project's runs. bias_startup shows only that the bias comes up during a
ramp with en high, not that the loop acquires. The start-up and amplitude rows hold from en raised
at a settled operating point. The 10 us is taken from the circuit's values and is at least three
time constants of the midpoint at every corner.

6.3 Re-enable
~~~~~~~~~~~~~

reenable_8mv regulates 200 mVpp, lowers en from 600 to 800 ns, changes the input to 8 mVpp at
700 ns and raises en again with the new input applied. The rows reenable_amplitude and
reenable_startup hold the regulated amplitude and the acquisition time from the second rise of
en.

7. Layout
---------

``layout/core.py`` draws minga_vga and minga_post with gdstk. Its device table holds the widths,
lengths and finger counts of the schematics, so a resize is an edit of that table. Every matched
row is common-centroid in units of two fingers and ends in a dummy finger tied to the strip that it
shares. The input pair of each cell moves its gate bars to the other side of the row at the
middle, so each input has a poly bar and a metal-2 track above the row and below it, joined by a
strap beside the row, and both inputs pass the rising drains and the falling sources alike. The T1
row of the VGA runs AABBAABB in one half and BBAABBAA in the other. The ABBAAB row of the post
amplifier has a source strip 0.1 um wider at the middle, where its two lower bars meet. The
steering row of the VGA interleaves T2 and T3 of both sides on shared vdd strips, and the xp and
xn tracks below it lie between vss tracks. The loads are res_high_po rows with a dummy at each
end, strapped to vdd. A contacted p tap rings each cell, and tap strips between the transistor
rows keep every n diffusion within 15 um of a tap. The ports are met1 pins in the top cell.

The drawn cells are listed below, with the area taken from the size of the GDS bounding box,
which equals the area figure of each cell's sign-off run.

==========  ==========  ===========  ==========  ======================================================================================
Cell        Width (um)  Height (um)  Area (um2)  Rows
==========  ==========  ===========  ==========  ======================================================================================
minga_vga   33.985      76.34        2594.4      T2 and T3 row, T1 row in two halves, tail mirror in four rows, XMB and XRB, four loads
minga_post  29.65       35.07        1039.8      input pair ABBAAB, 24-finger tail row with XMB, four loads
==========  ==========  ===========  ==========  ======================================================================================

The chain holds one minga_vga and three minga_post, 5713.8 um2 of drawn cells. The other blocks
are not drawn, so the area of the whole IP is not known yet.

Each cell has its own configuration (``signoff/minga_vga.toml``, ``signoff/minga_post.toml``),
in which it is clean in DRC, matches its schematic in LVS and holds one row on the block alone.
Neither DRC deck of those runs checks the enclosure of diffusion and tap by psdm and nsdm (psd.5a,
nsd.5a, 0.125 um); ``make implants`` checks it on both cells in ``make test`` and finds no miss.
The block is driven through a resistance and loaded by the schematic of the next stage, and the
row holds its gain at maximum gain against the chain's budget. Both configurations end in
SIGNOFF PASS on this design (``signoff run``, extracted). The stage figures are listed below.

==============  ==========  ====  ======  =======  ==========
Figure          Limit       tt    ss_hot  ff_cold  Testbench
==============  ==========  ====  ======  =======  ==========
vga_gain (dB)   ≥ 10        12.5  13.7    13.3     vga_stage
VGA pole (GHz)  2.5 budget  2.70  2.29    3.35     vga_stage
pa3_gain (dB)   ≥ 9.5       9.90  10.71   9.94     post_stage
PA3 pole (GHz)  2.5 budget  2.67  2.18    3.44     post_stage
==============  ==========  ====  ======  =======  ==========

Both stage poles miss their 2.5 GHz budget at ss_hot, while the chain meets its bandwidth row
(section 4.2).

Each of a1p and a1n carries 30 fF of extracted wiring, 19 fF of it to xp or xn along the
interleaved strips of the steering row. This coupling cancels the feedthrough of T2's
drain-source capacitance, so the strips are kept adjacent (design note 24, "Feedthrough through
T2's drain-source capacitance"). ``make extract`` merges the parallel fingers of Magic's
extraction for the testbenches of ``signoff/minga.toml``, which is several times faster to
simulate (design note 21, "Simulation cost of the drawn core"). Each merged device is one finger
with a multiplier, because the kit scales its corner shift of threshold (delvto) with the instance
width and gives every instance its own body resistance network. Where a dummy has source and drain
on one net, ext2spice gives it the whole diffusion of that net once more, and the merge gives the
dummies only what the net's total leaves after the other fingers, so each drawn junction is
counted once. The merged and the unmerged extraction read the same ac_maxgain at tt (42.10 dB,
1114.5 MHz) and at ss_hot (44.27 dB, 922.8 MHz) in ``signoff sim``. ``make extract`` then prints
the wiring capacitance of each differential net to every other net beside that of its mirror
(``layout/couplings.py``). Every such pair differs by at most 0.3 fF, except the couplings of a1p
and a1n to vc1 and to vdd, which differ by 1.6 and 2.5 fF in opposite directions. A planted fault in ``signoff/minga_vga.toml`` leaves out the strap that joins the gate
track of the two lower tail rows to ib, and LVS reports it.

.. figure:: plots/layout_minga_vga.png

   Figure 6. minga_vga as drawn, from build/gds/minga_vga.gds (make layout-plots).

.. figure:: plots/layout_minga_post.png

   Figure 7. minga_post as drawn, from build/gds/minga_post.gds (make layout-plots).

8. Behavioural model
--------------------

The behavioural model ``model/minga_agc.va`` is written in Verilog-A, compiled with OpenVAF
(``make model``) and continuous in time. It is meant for link simulations where the transistor
netlist is too slow. Its pins are those of the IP less the supply and ibias, plus a monitor of the
loop voltage, as listed below.

======  =========  ===========================================================================
Pin     Direction  Function
======  =========  ===========================================================================
inp     in         Data input, high impedance, differential with inn
inn     in
outp    out        Output, an ideal source at out_cm ± vout/2. The fitted poles already hold the
outn    out        rated load (100 ohm differential, 100 fF per side), so other loads are not modelled
vref    in         Amplitude reference, as on the IP
en      in         Enable, high above 0.9 V
vc      out        Loop voltage, for monitoring only; leave it open
vss     supply     Reference of every pin voltage
======  =========  ===========================================================================

8.1 Equations
~~~~~~~~~~~~~

The chain gain is the VGA's gm1·RL/(1 + gm3/gm2) with gm3/gm2 exponential in vc2 − vc1, times a
fixed post-amplifier gain. The control split is vc2 − vc1 = split_offset + split_swing·tanh((split_centre − vc)/split_width),
and the VGA gain is vga_gain_max/(1 + exp((vc2 − vc1 − vga_balance)/vga_slope)) + vga_gain_floor.
The product, times the input, passes a soft limit out_limit·tanh(x/out_limit), a first-order
high-pass at highpass_hz (the VGA offset loop) and five equal poles at pole_hz. The detector's
preamplifier gives pre_cm ± pre_swing·tanh(vout/pre_linear) through a pole at pre_hz, and each
hold capacitor obeys dv/dt = bleed_slew·(exp((q − v − follower_drop)/follower_slope) − 1). The
replica takes the same preamplifier at vref/2 less replica_drop. The integrator's current is a
tanh of the error with gm int_gm, offset int_offset and range int_linear, plus an overload and a
recovery boost that are zero up to their knees. It charges int_cap through zero_res, with vz held
between clamp_lo and clamp_hi. After en rises, a lag of live_s brings the chain's bias up at
bias_level and releases the detector and the integrator at one half.

8.2 Parameters from block runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every parameter is fitted with numpy from block runs of the cells at the corner in question, in
the same run that compares the model with the transistors (bench model_agreement,
``py/minga/model_agreement.py``). No value is typed in. The block runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Testbench
     - Circuit and stimulus
     - Parameters
   * - benches/model/chain_gain
     - minga_chain, vc forced from 0.1 to 0.7 V, AC at 10 MHz
     - split_*, vga_*, post_gain
   * - benches/model/chain_ac
     - minga_agc at rest, AC from 10 Hz to 20 GHz
     - pole_hz, highpass_hz, out_cm
   * - benches/model/outbuf_limit
     - PA3 and OUTBUF, DC sweep into the rated load
     - out_limit
   * - benches/model/detector_dc
     - detector with its bias and the integrator on it, DC sweep of the pins
     - pre_*, follower_drop, replica_drop
   * - benches/model/detector_step
     - the same from en rising: 200 mVpp square wave, no signal, 300 mVpp, then PRBS-7 at 200 mVpp
     - bleed_slew, follower_drop, follower_slope, pre_hz, live_s, bias_level
   * - benches/model/integrator
     - minga_erramp with the control split on vc: DC sweep of vpk − vrp, impedance of vc, clamped rest levels
     - int_*, the boosts, int_cap, zero_res, clamp_lo, clamp_hi

8.3 Agreement
~~~~~~~~~~~~~

The model and the whole circuit acquire the same PRBS-7 at 8 and 200 mVpp from en rising, and
amp_err_db is the larger difference of regulated amplitude (row model_agreement, at most 0.8 dB).
The table is written by ``make results`` from the model_agreement runs of the last ``signoff run``,
and its CPU seconds are those of the two transistor runs and the two model runs at each corner.
The model runs about 65 times faster than the transistors.

.. model_agreement: begin

The model and the transistors at each corner are listed below.

=======  ===================  =========================  =====================  ===========================  ==========  ======================  ===========================  =============  ==================
Corner   Model 8 mVpp (mVpp)  Transistors 8 mVpp (mVpp)  Model 200 mVpp (mVpp)  Transistors 200 mVpp (mVpp)  Error (dB)  Model acq. 8 mVpp (ns)  Transistor acq. 8 mVpp (ns)  Model CPU (s)  Transistor CPU (s)
=======  ===================  =========================  =====================  ===========================  ==========  ======================  ===========================  =============  ==================
tt       195.1                193.3                      195.2                  195.9                        0.0827      190.7                   272.7                        0.714          42.5
ss_hot   193.1                193.6                      192.9                  209.8                        0.732       183.5                   227.7                        0.838          40.5
ss_cold  205.0                198.4                      204.9                  199.5                        0.285       222.4                   318.5                        0.664          40.0
ff_hot   192.5                187.0                      192.2                  192.1                        0.253       271.0                   297.7                        0.708          40.7
ff_cold  201.4                192.6                      201.3                  190.5                        0.478       217.7                   257.1                        0.68           40.3
=======  ===================  =========================  =====================  ===========================  ==========  ======================  ===========================  =============  ==================

.. model_agreement: end

The model does not carry device offsets or mismatch, the detector's fast bleed, the chain offset
loop, or a dependence of the regulated amplitude on the input level. Its high-pass at highpass_hz
is the VGA loop's, fitted with the chain loop open at AC, so it removes low-frequency content of
the data that the chain loop restores in the circuit. At ss_hot the
circuit regulates 200 mVpp input about 0.6 dB higher than 8 mVpp input, which sets the worst
agreement there. The model acquires faster than the circuit, so acquisition times on the model
read 27 to 143 ns short at 8 mVpp (section 8.3), and the sweep of section 9 is a model figure only. detector_fit fits
the hold capacitors' decay alone (row detector_decay, at least 0.3 V/us), and the planted fault
hold_cap_decade_large, with both hold capacitors ten times too large, fails that row.

9. Recorded runs
----------------

The runs below are recorded outside CI. mc10, vref250, vref150, crossings and the curves were made
on the cells of commit fa6a42a, and eyes and sweep on the model fitted from them. The cells of the
CI run of section 4.2 differ from them in the control split's midpoint filter, the current-source
headroom changes of design note 39 and the balanced layout of design note 38, and these records
were not run again on them. The supply curves of figure 5 were run on the cells with the midpoint
filter and the balanced layout, before the headroom changes. The
testbenches and corners that CI does not run are configured in ``mk/records.toml``. A run with a
missed figure makes its target exit non-zero, so the records are made with ``make -k records``.
The curves are made with ``make curves``, which ``make plots`` calls.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Run
     - Make target
     - Result
   * - acquire_vref250 at every corner
     - vref250
     - Regulates at 240.9 to 269.6 mVpp, within 1.5 dB of 250 mVpp, and acquires in 324.5 to
       483.7 ns (ss_cold) with at most 14.8 mV of edge peak.
   * - acquire_vref150 at every corner
     - vref150
     - Regulates at 140.8 to 162.1 mVpp, within 1.5 dB of 150 mVpp, and acquires in 232.5 to
       366.8 ns with at most 14.5 mV of edge peak.
   * - bias_startup, ac_maxgain, gain_range, offset_loop, outbuf_ceiling, acquire_8mv and
       acquire_200mv at the crossings
     - crossings
     - Every row met. Amplitude 193.0 to 209.7 mVpp. The lowest ceiling (522 mVpp) and the
       least gain_headroom (6.54 dB) are at ff_hot_low.
   * - 10-sample Monte Carlo of acquire_8mv, acquire_200mv and agc_step at tt
     - mc10
     - acquire_8mv regulates at 183.0 to 219.0 mVpp with at most 7.2 mV of offset and acquires in
       at most 396.1 ns, and acquire_200mv at 185.7 to 221.2 mVpp. agc_step gives settle_up 50.3 to
       85.2 ns and settle_down 152.9 to 186.1 ns, but overshoot_up reads 0.26 to 3.29 dB, with four
       samples over 2 dB. Listed in ``signoff/pending`` as records:mc10_overshoot (design note 34).
       With mismatch, the offset that a change of gain releases can outlast the 0.6 us run. A
       mismatch sample at tt, at 1.62 V and at 1.8 V, was seen to fail this way at 200 mVpp from
       power-down in a run outside these records, with the eye nearly closed at the end of the run,
       and removes the offset later; the ten samples of mc10 include no such die.
   * - PRBS-15 eyes on the model at 8 and 200 mVpp, tt, ss_cold and ff_hot (model)
     - eyes
     - Every figure met, no bit errors over one whole period from 1.0 us. Eye height 168.2 to
       171.8 mV, width 713 to 745 ps, DDJ 0.069 to 0.109 UI. The model's offset loop is one
       high-pass at 0.53 to 0.95 MHz, so its eyes carry baseline wander that the transistors'
       envelope-sensing loop does not (doc/model_records.md).
   * - Acquisition sweep on the model at tt, PRBS-7 from 8 to 200 mVpp in 2 dB steps (model)
     - sweep
     - Every level met at 197.4 mVpp, acquisition in 189.6 to 241.6 ns. The transistors take
       280.8 and 286.9 ns at 8 and 200 mVpp at tt (Figure 8, CI run).
   * - gain_curve at tt, ss_cold and ff_hot, ac_curve at tt and ss_hot on both netlists,
       supply_gain at tt, ss_cold and ff_hot at maximum and mid gain
     - curves
     - Figures 3, 4 and 5 and the tables of section 4.3. The gain range read from the curves
       equals the gain_range rows, and the extracted bandwidth agrees with the bandwidth row within
       0.1 MHz.

.. figure:: plots/model_sweep.png

   Figure 8. Regulated amplitude and acquisition time against input level on the model at tt
   (make sweep).

The crossings are ss_cold, ff_hot_low (ff at 85 C and 1.62 V with low passives), ss_cold_rlow
(ss at -40 C and 1.62 V with low passives) and ff_hot_rhigh (ff at 85 C and 1.98 V with high
passives).
