* ------------------------------------------------------------------------------
* minga_erramp.spice  Transconductance integrator of the AGC loop
* ------------------------------------------------------------------------------
.subckt minga_erramp vpk vrp vc ib en vdd vss

* ---- Bias --------------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 25 uA in
XMN1  pd   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMPD  pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=1
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPT  tail pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1 nf=4
+     ad=4.6  as=4.6  pd=36   ps=36                       $ 100 uA tail, slew 36 V/us

* ---- Input pair and mirror ---------------------------------------------------
* The output sits on the vpk side, so vc rises while vpk is below vrp.
* vpk sits near 0.3 V at ss_cold, and Vsg is 1.1 V there, so the pair is wide
* to leave the tail 0.15 V at 1.62 V.
* Long devices keep the systematic offset low, because vc sits up to 0.4 V
* below md. The mirror runs in weak inversion so that it stays saturated
* with vc at the bottom clamp.
XMA   ca   vpk  tail vdd  sky130_fd_pr__pfet_01v8 w=160 l=1   nf=16
+     ad=24   as=24   pd=200  ps=200                      $ weak inversion, low Vsg
XMR   cr   vrp  tail vdd  sky130_fd_pr__pfet_01v8 w=160 l=1   nf=16
+     ad=24   as=24   pd=200  ps=200
* Cascodes with their gates at vss hold both pair drains one Vsg above vss,
* so the offset no longer moves with vc.
XMCA  vc   vss  ca   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52
XMCR  md   vss  cr   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52
XML1  md   md   vss  vss  sky130_fd_pr__nfet_01v8 w=40  l=2   nf=4
+     ad=7    as=7    pd=52   ps=52                       $ Vdsat under 0.1 V
XML2  vc   md   vss  vss  sky130_fd_pr__nfet_01v8 w=40  l=2   nf=4
+     ad=7    as=7    pd=52   ps=52

* ---- Integrator with stabilising zero ----------------------------------------
* The series resistor cancels the detector pole (n Vt over the bleed rate).
* While the tail slews, vc stands up to 1.4 V off vz, so the clamp and the
* reset hold the capacitor (vz) and leave vc free.
XRZ   vc   vz   vss  sky130_fd_pr__res_high_po_0p35 l=27.2   $ 28 k
XCI   vz   vss  sky130_fd_pr__cap_mim_m3_1 w=37 l=37        $ 2.8 pF

* ---- Clamp levels ------------------------------------------------------------
XRS1  vdd  nhi  vss  sky130_fd_pr__res_high_po_0p35 l=37.2   $ 0.36 vdd, top of the gain curve
XRS2  nhi  nlo  vss  sky130_fd_pr__res_high_po_0p35 l=16.6
XRS3  nlo  vss  vss  sky130_fd_pr__res_high_po_0p35 l=4.06   $ 0.083 vdd, bottom of the gain curve

* ---- Bottom clamp --------------------------------------------------------------
* The clamp device equals a diode biased at 1.25 uA, so it leaks under 30 nA
* once vz is 0.15 V above nlo, where a wider clamp would offset the loop. There is no PMOS clamp at the top, because nhi
* lies below the PMOS threshold at ss_cold. The reset sets vz to nhi.
XMP2  glo  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=2
+     ad=0.23 as=0.23 pd=2.2  ps=2.2                      $ 1.25 uA
XMLR  glo  glo  nlo  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMLC  vdd  glo  vz   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ equal to the diode

* ---- Reset to maximum gain ---------------------------------------------------
XMRS  vz   en   nhi  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

.ends
