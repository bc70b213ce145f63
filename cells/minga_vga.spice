* ------------------------------------------------------------------------------
* minga_vga.spice  Push-pull variable gain amplifier
* ------------------------------------------------------------------------------
.subckt minga_vga inp inn a1p a1n vc1 vc2 xp xn ib vdd vss

* ---- Loads -------------------------------------------------------------------
XRLp  vdd  a1p  vss  sky130_fd_pr__res_high_po_5p73 l=4.5    $ 330 ohm, 0.33 V drop at 1 mA
XRLn  vdd  a1n  vss  sky130_fd_pr__res_high_po_5p73 l=4.5

* ---- Steering pair T2 (vc1) --------------------------------------------------
XT2p  a1p  vc1  xp   vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+     ad=19   as=19   pd=140 ps=140                        $ weak to moderate inversion keeps the dB slope even
XT2n  a1n  vc1  xn   vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+     ad=19   as=19   pd=140 ps=140

* ---- Shunt pair T3 (vc2) -----------------------------------------------------
XT3p  vdd  vc2  xp   vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+     ad=19   as=19   pd=140 ps=140                        $ equal to T2, split set by vc1 - vc2
XT3n  vdd  vc2  xn   vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+     ad=19   as=19   pd=140 ps=140

* ---- Input pair T1 -----------------------------------------------------------
* gm/ID near 13 rather than 10, because at 1.0 V input common mode a gm/ID of 10
* leaves the tail under 0.15 V at ss_cold.
XT1p  xn   inp  tail vss  sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10
+     ad=16   as=16   pd=120 ps=120                       $ 1 mA, 10 uA/um
XT1n  xp   inn  tail vss  sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10
+     ad=16   as=16   pd=120 ps=120

* ---- Tail mirror -------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=5   l=0.5
+     ad=1.45 as=1.45 pd=10.6 ps=10.6                     $ 50 uA in
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40
+     ad=30   as=30   pd=250 ps=250                       $ x40, 2 mA, low Vdsat for the 1.0 V input

* ---- Dummies -----------------------------------------------------------------
XD1   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=2.9  as=2.9  pd=20.6 ps=20.6
XD2   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=2.9  as=2.9  pd=20.6 ps=20.6

* ---- Wire load estimates -----------------------------------------------------
Cwire_a1p  a1p  vss  15f
Cwire_a1n  a1n  vss  15f
Cwire_xp   xp   vss  10f
Cwire_xn   xn   vss  10f

.ends
