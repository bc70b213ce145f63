* ------------------------------------------------------------------------------
* sizing_cell.spice  Small cell for the netlist reading of sizing.py
* ------------------------------------------------------------------------------
.subckt sizing_cell inp inn outp outn ib vdd vss

* ---- Loads -------------------------------------------------------------------
* Two sections in parallel per side.
XRLp1 vdd  outp vss  sky130_fd_pr__res_high_po_5p73 l=4.0    $ 150 ohm per side
XRLp2 vdd  outp vss  sky130_fd_pr__res_high_po_5p73 l=4.0
XRLn  outn vdd  vss  sky130_fd_pr__res_high_po_1p41 l=2.5

* ---- Input pair --------------------------------------------------------------
XM1   outn inp  tail vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=6
+     ad=5    as=5    pd=40  ps=40                        $ gm/ID 10 at 0.75 mA
XM2   outp inn  tail vss  sky130_fd_pr__nfet_01v8 W=30  L=0.15 NF=6
+     ad=5    as=5    pd=40  ps=40

* ---- Tail mirror -------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.5

XMT   tail ib   vss  vss  sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24
+     ad=18   as=18   pd=150 ps=150                       $ x30, 1.5 mA

* ---- Other elements ----------------------------------------------------------
Xbuf  outp outn ib vdd vss  minga_outbuf
Cwire outp vss  30f

.ends
