* ------------------------------------------------------------------------------
* minga_offset.spice  VGA offset loop, two-stage sense into a transconductor
* ------------------------------------------------------------------------------
.subckt minga_offset sp sn cp cn ib vdd vss

* ---- Input isolation ---------------------------------------------------------
* The series resistors hide the sense gates from the VGA output, and with the
* gate capacitance they also keep most of the data out of the sense stages.
XRIp  sp   gp   vss  sky130_fd_pr__res_high_po_0p35 l=100    $ 100 k
XRIn  sn   gn   vss  sky130_fd_pr__res_high_po_0p35 l=100

* ---- First sense stage -------------------------------------------------------
XRAp  vdd  qp   vss  sky130_fd_pr__res_high_po_0p69 l=66     $ 32 k, 0.4 V drop
XRAn  vdd  qn   vss  sky130_fd_pr__res_high_po_0p69 l=66
XMA1  qn   gp   ta   vss  sky130_fd_pr__nfet_01v8 w=20  l=2   nf=2
+     ad=2.9  as=5.8  pd=21.2 ps=42.4                      $ gain 9, 40 um2 for matching
XMA2  qp   gn   ta   vss  sky130_fd_pr__nfet_01v8 w=20  l=2   nf=2
+     ad=2.9  as=5.8  pd=21.2 ps=42.4

* ---- Second sense stage ------------------------------------------------------
XRBp  vdd  rp   vss  sky130_fd_pr__res_high_po_0p69 l=66
XRBn  vdd  rn   vss  sky130_fd_pr__res_high_po_0p69 l=66
XMB1  rn   qp   tb   vss  sky130_fd_pr__nfet_01v8 w=20  l=2   nf=2
+     ad=2.9  as=5.8  pd=21.2 ps=42.4                      $ gain 9
XMB2  rp   qn   tb   vss  sky130_fd_pr__nfet_01v8 w=20  l=2   nf=2
+     ad=2.9  as=5.8  pd=21.2 ps=42.4

* ---- Low-pass ----------------------------------------------------------------
XRFp  rp   fp   vss  sky130_fd_pr__res_high_po_0p35 l=5025   $ 5 M
XRFn  rn   fn   vss  sky130_fd_pr__res_high_po_0p35 l=5025
XCF   fp   fn   sky130_fd_pr__cap_mim_m3_1 w=90 l=90        $ 16 pF across, 1 kHz
XSWp  rp   sw   fp   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ about 1 k while sw is low
XSWn  rn   sw   fn   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Correction pair ---------------------------------------------------------
* The drain on the cp side sinks more while sp is high, which pulls the sensed
* side down through the forward chain.
XM1   cp   fp   tail vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4
+     ad=3.5  as=3.5  pd=28  ps=28                        $ gm 1.5 mS at 100 uA
XM2   cn   fn   tail vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4
+     ad=3.5  as=3.5  pd=28  ps=28

* ---- Tail mirrors ------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA in, low Vdsat
XMTA  ta   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA
XMTB  tb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=64  l=1   nf=16
+     ad=9.3  as=10.4 pd=74  ps=83                        $ x8, 200 uA

* ---- Acquisition timer -------------------------------------------------------
* The filter resistors are shunted for about 300 ns after the bias comes up, so
* the loop settles within the AGC's acquisition. The ramp on XCT trips XMC1 near
* the bias diode's Vgs, and XCS slows sw so that the loop hands over to the slow
* filter gradually. dk holds the timer reset while ib is dark.
XMDK  dk   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 6 uA against the pull-up
XMUK  dk   vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=20
+     ad=0.29 as=0.29 pd=2.6  ps=2.6                      $ about 1 uA
XMR1  ramp dk   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMR2  sw   dk   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMTR  pt   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4   l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ 3 uA, long for matching
XMPD  pt   pt   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMPR  ramp pt   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ 3 uA into XCT
XMPK  k    pt   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6
XMPS  sw   pt   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=4
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ 3 uA into XCS
XMC1  k    ramp vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=1
+     ad=0.29 as=0.29 pd=2.6  ps=2.6                      $ trips where ramp reaches V(ib)
XMC2  sw   k    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=1
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XCT   ramp vss  sky130_fd_pr__cap_mim_m3_1 w=30   l=30     $ 1.8 pF, 1.7 V/us
XCS   sw   vss  sky130_fd_pr__cap_mim_m3_1 w=10   l=10     $ 0.2 pF, 15 V/us

.ends
