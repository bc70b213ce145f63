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
* The loop takes up the VGA's offset within an idle line or an acquisition, so
* that the chain loop never carries it into a change of gain. The data it
* removes at a1 reappears as a shift of the output envelopes, which the chain
* loop restores.
XRFp  rp   fp   vss  sky130_fd_pr__res_high_po_0p35 l=70     $ 70 k
XRFn  rn   fn   vss  sky130_fd_pr__res_high_po_0p35 l=70
XCF   fp   fn   sky130_fd_pr__cap_mim_m3_1 w=90 l=90        $ 16 pF across, unity gain near 0.7 MHz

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

.ends
