* ------------------------------------------------------------------------------
* minga_bias.spice  Constant-gm reference and ibias copies
* ------------------------------------------------------------------------------
.subckt minga_bias ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv
+ ib_osc ib_det ib_ea vdd vss

* Junction areas are given as for one finger, which overstates them slightly on
* the multi-finger devices.

* ---- Enable ------------------------------------------------------------------
XMI1   enb    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic only
XMI2   enb    en    vss   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ logic only

* ---- Constant-gm core --------------------------------------------------------
* The core uses nfet_01v8 at L = 0.5 near gm/ID 10 with an 8:1 ratio. In a sweep
* over the five corners it held gm*R of an L = 0.15 device at 20 uA/um within
* 4 %, against about 6 % for an L = 0.15 core and 14 % for an ibias copy. The
* longer core also gives XM1 four times the area for matching.
XM1    vgn    vgn   vss   vss sky130_fd_pr__nfet_01v8 w=3.2  l=0.5  nf=2  ad=0.928  as=0.928  pd=6.98   ps=6.98   $ gm/ID near 10 at 25 uA
XM2    vbp    vgn   nrs   vss sky130_fd_pr__nfet_01v8 w=25.6 l=0.5  nf=16 ad=7.424  as=7.424  pd=51.78  ps=51.78  $ eight units of XM1
XR1    nrs    vss   vss       sky130_fd_pr__res_high_po_0p69 l=8.8                                                $ 25 uA per branch at tt
XM3    vgn    vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2   $ matches XM4
XM4    vbp    vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2   $ 1.25 uA/um keeps vsg low at 1.62 V

* ---- Start-up ----------------------------------------------------------------
* XMS1 pulls vbp down while en is high and vgn is still low. Once the core
* runs, XMS3 holds kick near vss, so XMS1 is off (below 10 pA at the op).
XMS1   vbp    kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1     nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ kick of some 50 uA
XMS2   kick   enb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8    nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ weak pull-up, 1 to 2.5 uA
XMS3   kick   vgn   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ only has to beat XMS2
XMS4   kick   enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ reset while en is low

* ---- ibias copies ------------------------------------------------------------
XMB1   ibias  ibias vss   vss sky130_fd_pr__nfet_01v8 w=16   l=1    nf=4  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 100 uA from the pin
XMB2   nsw    ibias vss   vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one finger of XMB1, 25 uA
XMB3   vbq    en    nsw   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ small drop when on
XMB4   vbq    vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2   $ same density as XM4

* ---- Disable -----------------------------------------------------------------
XME1   vbp    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ off in operation
XME2   vgn    enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ off in operation
XME3   vbq    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ off in operation

* ---- Constant-gm outputs -----------------------------------------------------
* The PMOS mirrors use L = 1. At L = 2 their gate area took 100 ns to slew
* after en rose, which the detector's reset then had to wait for.
XMO1   ib_vga vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=5.8    as=8.7    pd=41.2   ps=61.8   $ twice XM4
XMO2   ib_pa1 vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=5.8    as=8.7    pd=41.2   ps=61.8
XMO3   ib_pa2 vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=5.8    as=8.7    pd=41.2   ps=61.8
XMO4   ib_pa3 vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=5.8    as=8.7    pd=41.2   ps=61.8

* ---- ibias outputs -----------------------------------------------------------
XMO5   ib_buf vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=5.8    as=8.7    pd=41.2   ps=61.8   $ twice XMB4, 50 uA
XMO6   ib_ctl vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2
XMO7   ib_osv vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2
XMO8   ib_osc vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2
XMO9   ib_det vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=5.8    as=8.7    pd=41.2   ps=61.8   $ twice XMB4, 50 uA
XMO10  ib_ea  vbq   vdd   vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=2.9    as=5.8    pd=20.6   ps=41.2

* ---- Outputs grounded while disabled -----------------------------------------
* The block mirrors hold their gate charge for microseconds once the bias is cut,
* and the output buffer still drew 0.17 mA 200 ns after en fell. Each output is
* therefore grounded while en is low.
XMG1   ib_vga enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG2   ib_pa1 enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG3   ib_pa2 enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG4   ib_pa3 enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG5   ib_buf enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG6   ib_ctl enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG7   ib_osv enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG8   ib_osc enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG9   ib_det enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMG10  ib_ea  enb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends minga_bias
