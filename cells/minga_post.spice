* ------------------------------------------------------------------------------
* minga_post.spice  Resistively loaded post amplifier
* ------------------------------------------------------------------------------
.subckt minga_post inp inn outp outn ib vdd vss

* ---- Loads -------------------------------------------------------------------
XRLp  vdd  outp vss  sky130_fd_pr__res_high_po_5p73 l=7.2    $ 480 ohm, 0.36 V drop
XRLn  vdd  outn vss  sky130_fd_pr__res_high_po_5p73 l=7.2

* ---- Input pair --------------------------------------------------------------
XM1   outn inp  tail vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=6
+     ad=5    as=5    pd=40  ps=40                        $ gm/ID 10 at 0.75 mA
XM2   outp inn  tail vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=6
+     ad=5    as=5    pd=40  ps=40

* ---- Tail mirror -------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5
+     ad=1.16 as=1.16 pd=8.6 ps=8.6                       $ 50 uA in
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24
+     ad=18   as=18   pd=150 ps=150                       $ x30, 1.5 mA

* ---- Dummies -----------------------------------------------------------------
* Each matched row ends in a dummy finger tied to its outer strip and to the
* strip it shares, so every dummy has all terminals on one net.
XD1   tail tail tail vss  sky130_fd_pr__nfet_01v8 w=5   l=0.15
+     ad=1.65 as=1.65 pd=10.7 ps=10.7                     $ input row ends
XD2   tail tail tail vss  sky130_fd_pr__nfet_01v8 w=5   l=0.15
+     ad=1.65 as=1.65 pd=10.7 ps=10.7
XD3   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=0.5
+     ad=1.65 as=1.65 pd=10.7 ps=10.7                     $ tail row ends
XD4   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=0.5
+     ad=1.65 as=1.65 pd=10.7 ps=10.7
XD5   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5
+     ad=1.32 as=1.32 pd=8.7  ps=8.7                      $ XMB source end
XD6   ib   ib   ib   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5
+     ad=1.32 as=1.32 pd=8.7  ps=8.7                      $ XMB drain end
XRD1  vdd  vdd  vss  sky130_fd_pr__res_high_po_5p73 l=7.2    $ load row ends
XRD2  vdd  vdd  vss  sky130_fd_pr__res_high_po_5p73 l=7.2

.ends
