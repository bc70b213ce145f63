* ------------------------------------------------------------------------------
* minga_ctrl.spice  Control split of vc into vc1 and vc2
* ------------------------------------------------------------------------------
.subckt minga_ctrl vc vc1 vc2 ib vdd vss

* ---- Bias --------------------------------------------------------------------
XMB   ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6                      $ 25 uA in
XMN1  pd   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMPD  pd   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   nf=4
+     ad=4.6  as=7    pd=40   ps=60                       $ 0.8 uA/um, Vdsat near 0.1 V
XMT1  s1   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   nf=4
+     ad=4.6  as=7    pd=40   ps=60                       $ 25 uA each side
XMT2  s2   pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   nf=4
+     ad=4.6  as=7    pd=40   ps=60

* ---- Degenerated PMOS pair ---------------------------------------------------
* A PMOS pair keeps vc in the lower third of the supply, where the
* integrator output has room at 1.62 V.
* The tails run near 0.1 V of Vdsat for headroom under the pair. At ss_cold
* the pair's Vsg is 1.17 V even in weak inversion, so the tails sit at the
* edge of triode there and carry 12 to 18 uA in place of 25 uA (23 uA at tt).
XM1   d1   vc   s1   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52                       $ low Vsg for headroom
XM2   d2   vcf  s2   vdd  sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=4
+     ad=7    as=7    pd=52   ps=52
XRD   s1   s2   vss  sky130_fd_pr__res_high_po_0p35 l=3.05   $ 4 k, vc span +-0.25 V

* ---- Fold to the vdd-referred outputs ----------------------------------------
XMF1  d1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMF2  vc1  d1   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMF3  d2   d2   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6
XMF4  vc2  d2   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1
+     ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Loads -------------------------------------------------------------------
* The loads hang from vdd, so the midpoint tracks the VGA stack, whose T3
* drains and load resistors are also referred to vdd.
XR1   vdd  vc1  vss  sky130_fd_pr__res_high_po_0p35 l=11.1   $ 12 k, 0.6 V full swing
XR2   vdd  vc2  vss  sky130_fd_pr__res_high_po_0p35 l=11.1

* ---- Reference midpoint of vc ------------------------------------------------
* vc is held against vss by the integrator's capacitor, so above the AGC
* loop's crossover a midpoint that follows vdd turns supply noise into gain
* (0.67 dB per 10 mV at mid gain). The low-pass holds vcr against vss above
* 70 kHz and lets it follow vdd below, where the loop corrects. The gate draws
* no current, so XRF drops nothing.
XRV1  vdd  vcr  vss  sky130_fd_pr__res_high_po_0p35 l=155.8  $ 0.22 vdd
XRV2  vcr  vss  vss  sky130_fd_pr__res_high_po_0p35 l=43.3
XRF   vcr  vcf  vss  sky130_fd_pr__res_high_po_0p35 l=185    $ 200 k
XCF   vcf  vss  sky130_fd_pr__cap_mim_m3_1 w=70 l=70         $ 10 pF, 70 kHz with the divider

.ends
