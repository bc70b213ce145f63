* ------------------------------------------------------------------------------
* minga_offset.spice  Low-pass offset-cancellation transconductor
* ------------------------------------------------------------------------------
.subckt minga_offset sp sn cp cn ib vdd vss

* ---- Low-pass sense ----------------------------------------------------------
XRFp  sp   fp   vss  sky130_fd_pr__res_high_po_0p35 l=2010   $ 2 M
XRFn  sn   fn   vss  sky130_fd_pr__res_high_po_0p35 l=2010
XCFp  fp   vss  sky130_fd_pr__cap_mim_m3_1 w=55 l=55        $ 6 pF, 13 kHz
XCFn  fn   vss  sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ---- Correction pair ---------------------------------------------------------
* The drain on the cp side sinks more while sp is high, which pulls the sensed
* side down through the forward chain.
XM1   cp   fp   tail vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4
+     ad=3.5  as=3.5  pd=28  ps=28                        $ gm 1.5 mS at 100 uA
XM2   cn   fn   tail vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4
+     ad=3.5  as=3.5  pd=28  ps=28

* ---- Tail mirror -------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 25 uA in
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=16  l=1 nf=4
+     ad=2.8  as=2.8  pd=22  ps=22                        $ x8, 200 uA

.ends
