* ------------------------------------------------------------------------------
* minga_outbuf.spice  Output buffer into the 100 ohm termination
* ------------------------------------------------------------------------------
.subckt minga_outbuf inp inn outp outn ib vdd vss

* ---- Loads -------------------------------------------------------------------
* Two 300 ohm sections in parallel per side keep the current density of the
* poly within its rating at 3.5 mA.
XRLp1 vdd  outp vss  sky130_fd_pr__res_high_po_5p73 l=4.0    $ 150 ohm per side
XRLp2 vdd  outp vss  sky130_fd_pr__res_high_po_5p73 l=4.0
XRLn1 vdd  outn vss  sky130_fd_pr__res_high_po_5p73 l=4.0
XRLn2 vdd  outn vss  sky130_fd_pr__res_high_po_5p73 l=4.0

* ---- Input pair --------------------------------------------------------------
XM1   outn inp  tail vss  sky130_fd_pr__nfet_01v8 w=80  l=0.15 nf=16
+     ad=12   as=12   pd=100 ps=100                       $ gm/ID 8 at 3.5 mA
XM2   outp inn  tail vss  sky130_fd_pr__nfet_01v8 w=80  l=0.15 nf=16
+     ad=12   as=12   pd=100 ps=100

* ---- Tail mirror -------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=0.5 nf=4
+     ad=2.32 as=2.32 pd=18.3 ps=18.3                     $ 50 uA ibias copy in, 2 um fingers
XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1078 l=0.5 nf=154
+     ad=164  as=164  pd=1348 ps=1348                     $ x135, 7 mA for a 525 mVpp ceiling

* ---- Dummies -----------------------------------------------------------------
XD1   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=2.9  as=2.9  pd=20.6 ps=20.6
XD2   vss  vss  vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15
+     ad=2.9  as=2.9  pd=20.6 ps=20.6

* ---- Wire load estimates -----------------------------------------------------
Cwire_outp outp vss  30f
Cwire_outn outn vss  30f

.ends
