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
* gm/ID near 15, so the tail keeps over 50 mV of saturation margin at an input
* common mode of 0.95 V at every corner.
XT1p  xn   inp  tail vss  sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16
+     ad=24   as=24   pd=190 ps=190                       $ 6 uA/um
XT1n  xp   inn  tail vss  sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16
+     ad=24   as=24   pd=190 ps=190

* ---- Tail mirror -------------------------------------------------------------
* XRB drops the diode's drain to about the tail's own Vds (0.33 V against 0.25 V
* at tt), so channel-length modulation no longer takes a tenth of the current.
XRB   ib   nb   vss  sky130_fd_pr__res_high_po_0p69 l=16     $ 7.6 k
XMB   nb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=12  l=0.5
+     ad=3.5  as=3.5  pd=24.6 ps=24.6                     $ 50 uA in at tt
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=96
+     ad=70   as=70   pd=510 ps=510                       $ x40, 1.85 mA at tt, Vdsat 0.12 V

* ---- Dummies -----------------------------------------------------------------
* Each matched row ends in a dummy finger tied to its outer strip and to the
* strip it shares, so every dummy has all terminals on one net.
XD1   vdd  vdd  vdd  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=3.3  as=3.3  pd=20.7 ps=20.7                     $ steering row ends
XD2   vdd  vdd  vdd  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=3.3  as=3.3  pd=20.7 ps=20.7
XD3   tail tail tail vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=3.3  as=3.3  pd=20.7 ps=20.7                     $ input row ends
XD4   tail tail tail vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=3.3  as=3.3  pd=20.7 ps=20.7
XD5   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=40  l=0.5 nf=8
+     ad=13   as=13   pd=85  ps=85                        $ ends of the four tail rows
XD6   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=12  l=0.5
+     ad=4    as=4    pd=24.7 ps=24.7                     $ XMB source end
XD7   nb   nb   nb   vss  sky130_fd_pr__nfet_01v8 w=12  l=0.5
+     ad=4    as=4    pd=24.7 ps=24.7                     $ XMB drain end
XRD1  vdd  vdd  vss  sky130_fd_pr__res_high_po_5p73 l=4.5    $ load row ends
XRD2  vdd  vdd  vss  sky130_fd_pr__res_high_po_5p73 l=4.5

.ends
