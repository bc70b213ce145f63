* ------------------------------------------------------------------------------
* minga_offset_chain.spice  Chain offset loop, sense stage into a transconductor
* ------------------------------------------------------------------------------
.subckt minga_offset_chain sp sn cp cn ib vdd vss

* ---- Input isolation ---------------------------------------------------------
XRIp  sp   gp   vss  sky130_fd_pr__res_high_po_0p35 l=100    $ 100 k, hides the gates from the pins
XRIn  sn   gn   vss  sky130_fd_pr__res_high_po_0p35 l=100

* ---- Sense stage -------------------------------------------------------------
* The pair sets the output offset directly, so its area is large.
XRAp  vdd  qp   vss  sky130_fd_pr__res_high_po_0p69 l=66     $ 32 k, 0.4 V drop
XRAn  vdd  qn   vss  sky130_fd_pr__res_high_po_0p69 l=66
XMA1  qn   gp   ta   vss  sky130_fd_pr__nfet_01v8 w=40  l=2   nf=4
+     ad=5.8  as=8.7  pd=42.4 ps=63.6                     $ gain 9, 80 um2 for matching
XMA2  qp   gn   ta   vss  sky130_fd_pr__nfet_01v8 w=40  l=2   nf=4
+     ad=5.8  as=8.7  pd=42.4 ps=63.6

* ---- Low-pass ----------------------------------------------------------------
XRFp  qp   fp   vss  sky130_fd_pr__res_high_po_0p35 l=5025   $ 5 M
XRFn  qn   fn   vss  sky130_fd_pr__res_high_po_0p35 l=5025
XCF   fp   fn   sky130_fd_pr__cap_mim_m3_1 w=95 l=95        $ 18 pF across, 0.9 kHz

* ---- Correction pair ---------------------------------------------------------
XM1   cp   fp   tail vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4
+     ad=3.5  as=3.5  pd=28  ps=28                        $ gm 1.5 mS at 100 uA
XM2   cn   fn   tail vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4
+     ad=3.5  as=3.5  pd=28  ps=28

* ---- Tail mirrors ------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA in, low Vdsat
XMTA  ta   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=64  l=1   nf=16
+     ad=9.3  as=10.4 pd=74  ps=83                        $ x8, 200 uA

.ends
