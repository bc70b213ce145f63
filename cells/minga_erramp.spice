* ------------------------------------------------------------------------------
* minga_erramp.spice  Transconductance integrator of the AGC loop
* ------------------------------------------------------------------------------
.subckt minga_erramp vpk vrp vc ib en vdd vss

* ---- Bias --------------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 25 uA in
XMN1  pd   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMPD  pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   nf=4
+     ad=4.6  as=7    pd=40   ps=60                       $ 0.8 uA/um, low Vdsat in every mirror below
XMTA  ta   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=40  l=4   nf=4
+     ad=5.8  as=8.7  pd=41  ps=62                        $ 5.1 uA at tt, 4.3 at ss_cold
XMTR  tr   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=40  l=4   nf=4
+     ad=5.8  as=8.7  pd=41  ps=62

* ---- Input pair and mirror ---------------------------------------------------
* The output sits on the vpk side, so vc rises while vpk is below vrp. vpk
* sits near 0.3 V at ss_cold, where Vsg is 1.1 V, so the pair is wide enough
* to leave the tail 0.15 V at 1.62 V. The mirror runs in weak inversion to
* stay saturated with vc at the bottom clamp.
XMA   ca   vpk  ta   vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5 nf=8
+     ad=12   as=12   pd=100  ps=100                      $ weak inversion, low Vsg
XMR   cr   vrp  tr   vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5 nf=8
+     ad=12   as=12   pd=100  ps=100
* The detector's preamplifier gives the loop about four times the detector
* gain, so the pair runs at about 5 uA a side and is degenerated to 0.06 mS,
* which hardly moves with temperature. Large errors are left to the overload
* boost.
XRD   ta   tr   vss  sky130_fd_pr__res_high_po_0p35 l=11.3   $ 12 k
* Cascodes with their gates at vss hold both pair drains one Vsg above vss,
* so the offset no longer moves with vc.
XMCA  vo   vss  ca   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52
XMCR  md   vss  cr   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52
XML1  md   md   vss  vss  sky130_fd_pr__nfet_01v8 w=40  l=2   nf=4
+     ad=7    as=7    pd=52   ps=52                       $ Vdsat under 0.1 V
XML2  vo   md   vss  vss  sky130_fd_pr__nfet_01v8 w=40  l=2   nf=4
+     ad=7    as=7    pd=52   ps=52

* ---- Overload boost ----------------------------------------------------------
* The degenerated pair alone slews too slowly once the detector's preamplifier
* compresses, about 60 mV above balance. The excess of the vrp side over 1.5
* times the vpk side is mirrored onto vo at 0.75. A ratio threshold starts at
* the same error whatever the tail current. The low threshold keeps the boost
* on at vref = 250 mV, where vpk stands only 42 mV above vrp at the OUTBUF
* ceiling (ss_cold), and the reduced mirror holds the overshoot after a 20 dB
* step. Near balance it adds nothing.
XMBT  tb   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=64  l=1 nf=8
+     ad=9.3  as=10.4 pd=74   ps=83                       $ 50 uA
XMBa  na   vpk  tb   vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5 nf=8
+     ad=12   as=12   pd=100  ps=100
XMBr  nb   vrp  tb   vdd  sky130_fd_pr__pfet_01v8 w=80  l=0.5 nf=8
+     ad=12   as=12   pd=100  ps=100
XMBe  na   na   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMBs  nb   na   vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=1
+     ad=0.87 as=0.87 pd=6.6  ps=6.6                      $ threshold at 1.5 times
XMBd  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMBo  vo   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=1
+     ad=0.44 as=0.44 pd=3.6  ps=3.6                      $ 0.75 of the excess

* ---- Recovery boost -----------------------------------------------------------
* The mirror image of the overload boost. Once vpk lies far below vrp, the excess
* of the vpk side over four times the vrp side is sourced onto vo, so vc climbs
* back from any level in well under the acquisition time. The threshold lies
* beyond a 1 dB error, so the loop's small-signal response is left alone. The
* pair is small, because its gate load on vpk slows the detector and added
* 0.6 dB to the overshoot after a rising step.
XMUT  tu   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=12.8 l=1 nf=2
+     ad=1.9  as=3.7  pd=15   ps=30                       $ 10 uA
XMUa  ua   vpk  tu   vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.25
+     ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ small to keep load off vpk, short for XMUT's headroom
XMUr  ur   vrp  tu   vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.25
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XMUd  ur   ur   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMUs  ua   ur   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1
+     ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ threshold at four times
XMUe  ua   ua   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMUo  up   ua   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMUp  up   up   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=1
+     ad=2.32 as=2.32 pd=16.6 ps=16.6
XMUq  vo   up   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=1
+     ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---- Top limit ---------------------------------------------------------------
* The pass device stops charging once vc nears nhi, where its replica sets the
* gate one Vgs above. A PMOS clamp cannot do this, because nhi lies below the
* PMOS threshold at ss_cold.
XMPL  gl   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=1
+     ad=0.46 as=0.46 pd=4.2  ps=4.2                      $ 1.25 uA
XMLD  gl   gl   nhi  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 nf=2
+     ad=1.5  as=1.5  pd=12   ps=12
XMLP  vo   gl   vc   vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 nf=2
+     ad=1.5  as=1.5  pd=12   ps=12                       $ equal to the diode
* A small sink keeps the pass device conducting when the loop rests. It is
* steered by vz against nhi, so it draws nothing while the loop regulates,
* where its current would read as an offset through the degenerated pair.
* With vz near the threshold of XMKa its tail falls into triode, so the pass
* device carries 0.1 to 1 uA against the diode's 1.25 to 1.7 uA, and vc rests
* 50 mV (tt) to 75 mV (ss_cold) above nhi. gain_range reads that rest level.
XMK   tk   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4.2
+     ad=0.12 as=0.12 pd=1.4  ps=1.4                      $ 1.25 uA
XMKa  vz   vz   tk   vss  sky130_fd_pr__nfet_01v8 w=8   l=1
+     ad=2.32 as=2.32 pd=16.6 ps=16.6                     $ four times XMKb, most of the sink at nhi
XMKb  vdd  nhi  tk   vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Integrator with stabilising zero ----------------------------------------
* The zero sits at 18 ns, half the detector pole. With 8.3 k of degeneration,
* 3.3 k gave 15 degrees at 200 mVpp and tt, and 6.6 k gave 8 degrees.
* The capacitor sets the crossover at 200 mVpp, where the gain slope is
* steepest. The bottom clamp and the reset hold the capacitor (vz).
XRZ   vc   vz   vss  sky130_fd_pr__res_high_po_0p35 l=0.96   $ 1.65 k
XCI   vz   vss  sky130_fd_pr__cap_mim_m3_1 w=74 l=74        $ 11 pF

* ---- Clamp levels ------------------------------------------------------------
* Lengths include the head resistance of each section.
XRS1  vdd  nhi  vss  sky130_fd_pr__res_high_po_0p35 l=42.4   $ 0.28 vdd, knee of the gain curve
XRS2  nhi  nlo  vss  sky130_fd_pr__res_high_po_0p35 l=10.7
XRS3  nlo  vss  vss  sky130_fd_pr__res_high_po_0p35 l=4.28   $ 0.087 vdd, bottom of the gain curve

* ---- Bottom clamp --------------------------------------------------------------
* The clamp device equals a diode biased at 1.25 uA, so it leaks under 30 nA
* once vz is 0.15 V above nlo, where a wider clamp would offset the loop.
XMP2  glo  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.6 l=1
+     ad=0.46 as=0.46 pd=4.2  ps=4.2                      $ 1.25 uA
XMLR  glo  glo  nlo  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMLC  vdd  glo  vz   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ equal to the diode

* ---- Reset to maximum gain until the bias is live ------------------------------
* An NMOS switch, because a PMOS at nhi stays off at ss_cold. The reset holds
* until a copy of the bias current has charged lv, as in the detector.
XMI1  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMI2  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6
XMSV  lv   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 1.6 uA once the bias is live
XMSR  lv   enb  vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMSJ1 rst  lv   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29 as=0.29 pd=2.6  ps=2.6
XMSJ2 rst  lv   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.15 as=0.15 pd=1.6  ps=1.6
XMRS  vz   rst  nhi  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15
+     ad=1.16 as=1.16 pd=8.6  ps=8.6                      $ 11 pF to nhi in about 20 ns

.ends
