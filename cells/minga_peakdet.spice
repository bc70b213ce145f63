* ------------------------------------------------------------------------------
* minga_peakdet.spice  Summed peak detector with vref replica
* ------------------------------------------------------------------------------
.subckt minga_peakdet outp outn vref vpk vrp ib en vdd vss

* ---- Bias --------------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=1
+     ad=1.45 as=1.45 pd=10.6 ps=10.6                     $ 25 uA in

* ---- Peak followers and hold capacitors ---------------------------------------
XMDp  vdd  outp pkp  vss  sky130_fd_pr__nfet_01v8 w=4    l=2  
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ large area for matching, low vpk
XMDn  vdd  outn pkn  vss  sky130_fd_pr__nfet_01v8 w=4    l=2  
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XCHp  pkp  vss  sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5    $ 1.2 pF
XCHn  pkn  vss  sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XMBp  pkp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2.1  l=4.2
+     ad=0.61 as=0.61 pd=4.8  ps=4.8                      $ 2.5 uA bleed, 2 V/us
XMBn  pkn  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2.1  l=4.2
+     ad=0.61 as=0.61 pd=4.8  ps=4.8

* ---- Sum of both pins --------------------------------------------------------
* Averaging the two peaks cancels a differential offset of the output.
* 10 k keeps the pole with the integrator's input near 30 MHz.
XRAp  pkp  vpk  vss  sky130_fd_pr__res_high_po_0p35 l=9.08   $ 10 k
XRAn  pkn  vpk  vss  sky130_fd_pr__res_high_po_0p35 l=9.08

* ---- Replica at the output common mode -----------------------------------------
* The vref/4 shift is added at the replica's gate, so it passes the body
* effect of the follower exactly as the peaks do.
XRCp  outp cm   vss  sky130_fd_pr__res_high_po_0p35 l=19.1   $ 20 k, 10 k seen from cm
XRCn  outn cm   vss  sky130_fd_pr__res_high_po_0p35 l=19.1
XMR   vdd  cm   vrp  vss  sky130_fd_pr__nfet_01v8 w=4    l=2  
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMRB  vrp  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=3.31 l=4.2
+     ad=0.96 as=0.96 pd=7.2  ps=7.2                      $ about 3.9 uA, set for 200 mVpp at tt

* ---- vref to current ---------------------------------------------------------
XMN1  pd   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1
+     ad=0.29 as=0.29 pd=2.6  ps=2.6                      $ 5 uA
XMPD  pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMPT  tv   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMV1  mv   vref tv   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMV2  gv   fb   tv   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMV3  mv   mv   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMV4  gv   mv   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XCC   gv   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10        $ 0.2 pF
XMVI  dv   gv   fb   vss  sky130_fd_pr__nfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
* Two sections equal to the common-mode resistors, so the shift is exactly
* vref/4 at every corner.
XRV1  fb   f1   vss  sky130_fd_pr__res_high_po_0p35 l=19.1
XRV2  f1   vss  vss  sky130_fd_pr__res_high_po_0p35 l=19.1   $ 40 k, 5 uA at 200 mV

* ---- Shift current into cm ----------------------------------------------------
XMPI  dv   dv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMS1  cm   dv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=1
+     ad=1.16 as=1.16 pd=8.6  ps=8.6

* ---- Fast bleed in overload ------------------------------------------------------
* Once vpk stands well above vrp, the excess of the vrp side over a fixed
* 65 % of the tail is mirrored onto both hold capacitors. This removes the
* detector lag after a rising step, when the slow bleed alone would let the
* integrator cut far too much gain. Near balance it adds nothing.
XMQT  tq   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8    l=1
+     ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ 20 uA
XMQa  vss  vpk  tq   vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52                       $ wide for headroom at ss_cold
XMQb  nq   vrp  tq   vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52
XMQs  nq   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2.6  l=1
+     ad=0.75 as=0.75 pd=5.8  ps=5.8                      $ 13 uA threshold
XMQd  nq   nq   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMQp  pkp  nq   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=1
+     ad=1.45 as=1.45 pd=10.6 ps=10.6                     $ x2.5 of the excess
XMQn  pkn  nq   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=1
+     ad=1.45 as=1.45 pd=10.6 ps=10.6

* ---- Reset by en low ---------------------------------------------------------
XMI1  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMI2  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6
XMRp  pkp  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMRn  pkn  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

.ends
