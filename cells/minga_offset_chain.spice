* ------------------------------------------------------------------------------
* minga_offset_chain.spice  Chain offset loop on the detector's envelopes
* ------------------------------------------------------------------------------
.subckt minga_offset_chain sp sn cp cn ib vdd vss

* sp and sn are the detector's hold capacitors, the tops of the output and of
* its negative after the preamplifier. Their difference is the midpoint of the
* two envelopes, so the loop senses offset and not the ratio of ones to zeros.

* ---- Bias mirrors ------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA in
XMN1  pb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   nf=2
+     ad=1.2  as=2.3  pd=9.2  ps=18.4                     $ 25 uA
XMPD  pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   nf=4
+     ad=4.6  as=7    pd=40   ps=60                       $ low Vdsat in every mirror below
XMT   tp   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=2   nf=4
+     ad=4.6  as=7    pd=40   ps=60                       $ 12.5 uA transconductor tail

* ---- Transconductor ----------------------------------------------------------
* The hold capacitors sit near 0.3 to 0.5 V, so the pair is PMOS, wide and in
* weak inversion, as in the integrator, and degenerated to about 60 uS. The
* tail is shared rather than split, because in overload the hold capacitors
* rise until the tail runs out of headroom, and two collapsing tails would
* integrate their mismatch.
XMA1  da   sp   s1   vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5 nf=8
+     ad=12   as=12   pd=100  ps=100                      $ 40 um2 for matching
XMA2  f    sn   s2   vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5 nf=8
+     ad=12   as=12   pd=100  ps=100
XRS1  tp   s1   vss  sky130_fd_pr__res_high_po_0p35 l=9.08   $ 10 k
XRS2  tp   s2   vss  sky130_fd_pr__res_high_po_0p35 l=9.08
* The mirror runs at a high overdrive, so its diode sits near the level of f
* at balance and both halves of the pair see the same drain voltage. Its gate
* is kept small, because 6 uA must charge it within the reset after power-up.
XMM1  da   da   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=5
+     ad=0.35 as=0.35 pd=3.0  ps=3.0                      $ Vgs near fr at 6 uA, small gate
XMM2  f    da   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=5
+     ad=0.35 as=0.35 pd=3.0  ps=3.0

* ---- Integrator --------------------------------------------------------------
* The capacitor is returned to the reference fr, so only the correction is
* integrated. XMK and XMKP hold f at fr until about 100 ns after the bias
* comes up. The detector has charged its hold capacitors by then, and with them
* empty the pair has no drain headroom and would pull f off balance.
XCI   f    fr   sky130_fd_pr__cap_mim_m3_1 w=40 l=40        $ 3.2 pF
XMK   f    dk   fr   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMKP  f    db   fr   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ fr near 0.9 V leaves the nfet weak

* ---- Release after the bias ---------------------------------------------------
XMDK  dr   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 6 uA against the pull-up
XMUK  dr   vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=20
+     ad=0.29 as=0.29 pd=2.6  ps=2.6                      $ about 1 uA
XCK   dr   vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15        $ 0.45 pF, about 90 ns to 0.8 V
XMI1  db   dr   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMI2  db   dr   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6
XMI3  dk   db   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMI4  dk   db   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6

* ---- Reference ---------------------------------------------------------------
* A quarter-size replica of a correction device at a quarter of its current,
* over a resistor that leaves the correction tails 0.23 V at tt. With 6 k
* (0.15 V) the tails had no saturation margin left at ff_hot.
XMPR  fr   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   nf=4
+     ad=4.6  as=7    pd=40   ps=60                       $ 25 uA
XMR   fr   fr   fs   vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=2
+     ad=1.45 as=2.9  pd=10.6 ps=21.2
XRR   fs   vss  vss  sky130_fd_pr__res_high_po_0p35 l=8.6    $ 9.5 k

* ---- Correction pair ---------------------------------------------------------
* The drain on the cp side sinks more while sp is above sn, which lowers the
* top of the output through the forward chain. The resistor between the split
* tails brings the gm to about 0.4 mS, so the integrating capacitor stays small.
XM1   cp   f    m1   vss  sky130_fd_pr__nfet_01v8 w=40  l=0.5 nf=8
+     ad=6    as=6.6  pd=48  ps=53                        $ 100 uA each, low Vgs
XM2   cn   fr   m2   vss  sky130_fd_pr__nfet_01v8 w=40  l=0.5 nf=8
+     ad=6    as=6.6  pd=48  ps=53
XRC   m1   m2   vss  sky130_fd_pr__res_high_po_0p69 l=8      $ 4 k
XMC1  m1   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=32  l=1   nf=8
+     ad=4.6  as=5.2  pd=37  ps=41.5                      $ x4, 100 uA
XMC2  m2   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=32  l=1   nf=8
+     ad=4.6  as=5.2  pd=37  ps=41.5

.ends
