Minga chain gain at both ends of the clamped vc swing
* ------------------------------------------------------------------------------
* gain_range.sp  Chain gain range between the vc clamp levels
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../netlist/minga_chain.spice

* ---- Supply, ibias and enable ------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Ven    en     0      {vdd}

* ---- Bias --------------------------------------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias

* Detector and integrator inputs
XLDET  ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XLEA   ib_ea  ib_ea  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Gain control ------------------------------------------------------------
* vc is held at the integrator's clamp levels (nlo, nhi), which follow vdd,
* through 28 k, the output resistance of the integrator (its series resistor
* to the capacitor). vsel = 1 selects the top (maximum gain), 0 the bottom.
Vsel   vsel   0      1
Bvc    vcs    0      v = v(vsel)*{0.36*vdd} + (1 - v(vsel))*{0.083*vdd}
Rz     vcs    vc     28k

* ---- Source, 100 ohm differential at 1.0 V common mode -----------------------
Vsp    sp     0      dc 1.0  ac 0.5
Vsn    sn     0      dc 1.0  ac 0.5 180
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device ------------------------------------------------------------------
Xchain inp inn outp outn vc ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl
+      ib_osv ib_osc vdd 0                             minga_chain

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

* ---- Replicas of the PA1 input pair ------------------------------------------
* Each replica is held at the node voltages of one PA1 input device, because
* the cell's own devices lose their names once the layout is extracted.
* Saturation margin is Vds less the replica's BSIM Vdsat at that bias.
E1d    r1d    0      xchain.a2n        0  1
E1g    r1g    0      xchain.a1p        0  1
E1s    r1s    0      xchain.xpa1.tail  0  1
E2d    r2d    0      xchain.a2p        0  1
E2g    r2g    0      xchain.a1n        0  1
E2s    r2s    0      xchain.xpa1.tail  0  1
XR1    r1d r1g r1s 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5 as=5 pd=40 ps=40
XR2    r2d r2g r2s 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5 as=5 pd=40 ps=40

.control

* ---- Maximum gain, vc at the top clamp ---------------------------------------
op
let m1     = v(r1d) - v(r1s) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let m2     = v(r2d) - v(r2s) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = (m1 + m2 - abs(m1 - m2))/2
let cm     = (v(xchain.a1p) + v(xchain.a1n))/2
let vcdc   = v(vc)
set margin_top = $&margin
set cm_top     = $&cm
set vc_top     = $&vcdc
ac lin 1 10meg 10meg
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
set gain_top = $&gain

* ---- Minimum gain, vc at the bottom clamp ------------------------------------
alter vsel dc = 0
op
let m1     = v(r1d) - v(r1s) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let m2     = v(r2d) - v(r2s) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = (m1 + m2 - abs(m1 - m2))/2
let cm     = (v(xchain.a1p) + v(xchain.a1n))/2
let vcdc   = v(vc)
set margin_bottom = $&margin
set cm_bottom     = $&cm
set vc_bottom     = $&vcdc
ac lin 1 10meg 10meg
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
set gain_bottom = $&gain

* ---- Figures -----------------------------------------------------------------
echo "# vc top $vc_top V, bottom $vc_bottom V"
echo "# a1 common mode top $cm_top V, bottom $cm_bottom V"
echo "# PA1 margin top $margin_top V, bottom $margin_bottom V"
let gmax_db             = $gain_top
let gmin_db             = $gain_bottom
let range_db            = gmax_db - gmin_db
let pa1_margin_mv       = 500*($margin_top + $margin_bottom - abs($margin_top - $margin_bottom))
let vga_cm_excursion_mv = 1000*abs($cm_bottom - $cm_top)
echo "gmax_db = $&gmax_db"
echo "gmin_db = $&gmin_db"
echo "range_db = $&range_db"
echo "pa1_margin_mv = $&pa1_margin_mv"
echo "vga_cm_excursion_mv = $&vga_cm_excursion_mv"
.endc

.end
