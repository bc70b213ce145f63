* ------------------------------------------------------------------------------
* minga_peakdet.spice  Summed peak detector with preamplifier and vref replica
* ------------------------------------------------------------------------------
.subckt minga_peakdet outp outn vref vpk vrp pkp pkn ib en vdd vss

* ---- Bias --------------------------------------------------------------------
* The diode runs at 2.5 uA per um, so that every mirror on ib has a Vdsat low
* enough for the preamplifier tails at the slow corners. The long bleeds and
* XMRB do not follow the diode's Vgs as the L = 1 mirrors do, so their widths
* are set from simulated currents.
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=20   l=1   nf=4
+     ad=4.4  as=4.4  pd=29   ps=29                       $ 50 uA in

* ---- Preamplifier ------------------------------------------------------------
* A gain of about 3.5 ahead of the followers lifts the peaks well above n Vt,
* so vpk moves several times more per mV of output. Most of the load drop is
* taken in one resistor shared with the replica, so the drop that can differ
* between the two stays small.
XRT   vdd  vt   vss  sky130_fd_pr__res_high_po_5p73 l=6.5    $ 440 ohm, shared drop
XRLp  vt   qp   vss  sky130_fd_pr__res_high_po_2p85 l=11.9   $ 1.5 k
XRLn  vt   qn   vss  sky130_fd_pr__res_high_po_2p85 l=11.9
XRG   qp   qn   vss  sky130_fd_pr__res_high_po_0p69 l=17.6   $ 8.8 k, sets the gain
XM1   qn   outp ta   vss  sky130_fd_pr__nfet_01v8 w=50   l=0.25 nf=4
+     ad=9    as=9    pd=64   ps=64                       $ large area, the pair sets the replica offset
XM2   qp   outn ta   vss  sky130_fd_pr__nfet_01v8 w=50   l=0.25 nf=4
+     ad=9    as=9    pd=64   ps=64
XMT1  ta   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=184  l=1   nf=8
+     ad=30   as=30   pd=210  ps=210                      $ 470 uA at tt (simulated)

* ---- Peak followers and hold capacitors ---------------------------------------
* The followers are wide and short so that they stay near weak inversion at
* the peak current. A follower in strong inversion reads the brief peaks of
* 1010 data well below the flat tops of a run, and a large gate loads the
* 1.5 k outputs at the peak. These need about 60 mV less Vgs at ss_cold, so
* XRT takes 60 mV more of the load drop and vrp stays near 0.28 V, where the
* integrator's input pair keeps its headroom.
XMDp  fd   qp   pkp  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.25
+     ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ near weak inversion, small gate, equal to XMR
XMDn  fd   qn   pkn  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.25
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XCHp  pkp  vss  sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5    $ 1.2 pF
XCHn  pkn  vss  sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XMBp  pkp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=3.8  l=4.2 nf=2
+     ad=0.83 as=0.83 pd=7.2  ps=7.2                      $ 3.1 uA bleed at tt, 2.2 V/us
XMBn  pkn  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=3.8  l=4.2 nf=2
+     ad=0.83 as=0.83 pd=7.2  ps=7.2

* ---- Sum of both pins --------------------------------------------------------
* Averaging the two peaks cancels a differential offset of the output and
* of the preamplifier. 10 k keeps the pole with the integrator's input near
* 30 MHz.
XRAp  pkp  vpk  vss  sky130_fd_pr__res_high_po_0p35 l=9.08   $ 10 k
XRAn  pkn  vpk  vss  sky130_fd_pr__res_high_po_0p35 l=9.08

* ---- Replica inputs at the output common mode --------------------------------
* Equal currents into hp and out of hn place them vref/4 either side of cm,
* so the replica preamplifier sees the differential level of a regulated
* output. Any difference of the two currents only moves the common mode.
XRCp  outp cm   vss  sky130_fd_pr__res_high_po_0p35 l=19.1   $ 20 k, 10 k seen from cm
XRCn  outn cm   vss  sky130_fd_pr__res_high_po_0p35 l=19.1
XRHp  cm   hp   vss  sky130_fd_pr__res_high_po_0p35 l=9.08   $ 10 k, a quarter of the V-I resistor
XRHn  cm   hn   vss  sky130_fd_pr__res_high_po_0p35 l=9.08

* ---- Replica preamplifier and follower ---------------------------------------
* The follower sits on the high output, biased at about three times the
* bleed. Data holds each peak follower on for a fraction of the time, so it
* conducts at a multiple of the bleed, and this cancels most of the
* log-mean-exp offset of the data.
XRLr  vt   rp   vss  sky130_fd_pr__res_high_po_2p85 l=11.9
XRLs  vt   rn   vss  sky130_fd_pr__res_high_po_2p85 l=11.9
XRGr  rp   rn   vss  sky130_fd_pr__res_high_po_0p69 l=17.6
XM3   rn   hp   tr   vss  sky130_fd_pr__nfet_01v8 w=50   l=0.25 nf=4
+     ad=9    as=9    pd=64   ps=64
XM4   rp   hn   tr   vss  sky130_fd_pr__nfet_01v8 w=50   l=0.25 nf=4
+     ad=9    as=9    pd=64   ps=64
XMT2  tr   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=184  l=1   nf=8
+     ad=30   as=30   pd=210  ps=210
XMR   vdd  rp   vrp  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.25
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XMRB  vrp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=4.2 nf=2
+     ad=2.1  as=2.1  pd=15.8 ps=15.8                     $ 9.4 uA at tt, sets the regulated level

* ---- vref to current ---------------------------------------------------------
XMN1  pd   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1   nf=2
+     ad=0.44 as=0.44 pd=4.2  ps=4.2                      $ 4.2 uA at tt, 3.1 at ss_cold (narrow)
XMPD  pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMPT  tv   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
* The pair is short for a low Vsg, which leaves XMPT its headroom at ss_cold.
XMV1  mv   vref tv   vdd  sky130_fd_pr__pfet_01v8 w=32   l=1   nf=4
+     ad=5    as=5    pd=41   ps=41                       $ large area, offset reads as vref
XMV2  gv   fb   tv   vdd  sky130_fd_pr__pfet_01v8 w=32   l=1   nf=4
+     ad=5    as=5    pd=41   ps=41
XMV3  mv   mv   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMV4  gv   mv   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XCC   gv   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10        $ 0.2 pF
XMVI  dv   gv   fb   vss  sky130_fd_pr__nfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
* Four sections equal to XRHp and XRHn, so each shift is exactly vref/4.
XRV1  fb   f1   vss  sky130_fd_pr__res_high_po_0p35 l=9.08
XRV2  f1   f2   vss  sky130_fd_pr__res_high_po_0p35 l=9.08
XRV3  f2   f3   vss  sky130_fd_pr__res_high_po_0p35 l=9.08
XRV4  f3   vss  vss  sky130_fd_pr__res_high_po_0p35 l=9.08   $ 40 k, 5 uA at 200 mV

* ---- Shift currents into hp and out of hn ------------------------------------
XMPI  dv   dv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=2
+     ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ short enough for headroom at ss_cold
XMS1  hp   dv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=2
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XMS2  sd   dv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=2
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSD  sd   sd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=4
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMSK  hn   sd   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=4
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Fast bleed in overload ------------------------------------------------------
* Once vpk stands well above vrp, the excess of the vrp side over 13 uA,
* 65 % of the two tails, is mirrored onto both hold capacitors. This removes the
* detector lag after a rising step, when the slow bleed alone would let the
* integrator cut far too much gain. Near balance it adds nothing. The
* resistor between the split tails moves the threshold to about 30 mV. At
* ss_cold the two tails give 10.4 uA, under the 12.7 uA that the threshold sink
* takes there, so the fast bleed does not act at that corner, where agc_step
* reads 0.19 dB of overshoot without it.
XMQT  tqa  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ 7.1 uA at tt, 5.2 at ss_cold
XMQU  tqb  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ 7.1 uA at tt, 5.2 at ss_cold
XRQ   tqa  tqb  vss  sky130_fd_pr__res_high_po_0p35 l=2.32   $ 3 k, threshold near 30 mV
XMQa  vss  vpk  tqa  vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.25 nf=4
+     ad=7    as=7    pd=52   ps=52                       $ wide and short, headroom for XMQT at the cold corners
XMQb  nq   vrp  tqb  vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.25 nf=4
+     ad=7    as=7    pd=52   ps=52
XMQs  nq   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=5.2  l=1   nf=2
+     ad=1.13 as=1.13 pd=8.4  ps=8.4                      $ 13 uA threshold
XMQd  nq   nq   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMQp  pkp  nq   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=1
+     ad=1.45 as=1.45 pd=10.6 ps=10.6                     $ x2.5 of the excess
XMQn  pkn  nq   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=1
+     ad=1.45 as=1.45 pd=10.6 ps=10.6

* ---- Reset until the bias is live --------------------------------------------
* An unbiased preamplifier leaves qp and qn near vdd, so the followers would
* charge the hold capacitors far above the regulated level. The reset therefore
* lasts until a copy of the bias current has charged lv, and it cuts the
* followers' drain, so the pull-downs empty the capacitors with nothing
* fighting them.
XMI1  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMI2  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6
XMLV  lv   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 5 uA once the bias is live
XMLR  lv   enb  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XCLV  lv   vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5          $ 50 fF, released about 10 ns after the bias
XMJ1  rst  lv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMJ2  rst  lv   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6
XMSW  fd   rst  vdd  vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2
+     ad=3    as=5.8  pd=21  ps=42                        $ follower supply, 0.1 V at the attack current
XMRp  pkp  rst  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMRn  pkn  rst  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

.ends
