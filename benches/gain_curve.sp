Minga chain gain against a forced vc
* ------------------------------------------------------------------------------
* gain_curve.sp  Chain gain and control split against vc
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

* Detector input
XLDET  ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=4.4 as=4.4 pd=29 ps=29
* The chain offset loop senses the detector and is not part of this bench.
Vuse   ib_osc vdd    0

* ---- Integrator, for its clamp levels only ----------------------------------
* Its output drives nothing but a wire load, so the ends of its swing can be
* read while vc itself is forced.
Vpk    vpk    0      0
Vrp    vrp    0      0
Xea    vpk  vrp  vcl  ib_ea en vdd 0                   minga_erramp
Cwire_vcl  vcl  0  20f

* ---- Gain control, forced ----------------------------------------------------
Vvc    vc     0      0.5

* ---- Source, 100 ohm differential at 1.0 V common mode -----------------------
Vsp    sp     0      dc 1.0  ac 0.5
Vsn    sn     0      dc 1.0  ac 0.5 180
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device ------------------------------------------------------------------
Xchain inp inn outp outn vc a2p a2n ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf
+      ib_ctl ib_osv vdd 0                             minga_chain

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control
set wr_singlescale
set wr_vecnames

* ---- Ends of the integrator swing --------------------------------------------
alter vpk dc = 0.25
alter vrp dc = 0.45
op
let top = v(vcl)
set vc_top = $&top
alter vpk dc = 0.45
alter vrp dc = 0.25
op
let bottom = v(vcl)
set vc_bottom = $&bottom

* ---- Sweep of vc -------------------------------------------------------------
* The points are gathered in the constant plot, because every op and ac
* opens a plot of its own.
setplot const
let points = 81
let vc_step = 0.01
let vc_at = vector(points)*vc_step
let vc1_at = vector(points)
let vc2_at = vector(points)
let gain_at = vector(points)
let gain_625_at = vector(points)
let index = 0
while index < points
  alter vvc dc = const.vc_at[const.index]
  op
  let const.vc1_at[const.index] = v(xchain.vc1)
  let const.vc2_at[const.index] = v(xchain.vc2)
  ac lin 1 10meg 10meg
  let const.gain_at[const.index] = db((v(outp) - v(outn))/(v(sp) - v(sn)))
  ac lin 1 625meg 625meg
  let const.gain_625_at[const.index] = db((v(outp) - v(outn))/(v(sp) - v(sn)))
  let const.index = const.index + 1
end

* ---- Data files --------------------------------------------------------------
setplot new
let vc = const.vc_at
let vc1 = const.vc1_at
let vc2 = const.vc2_at
let gain_db = const.gain_at
let gain_625_db = const.gain_625_at
setscale vc
wrdata gain_curve.dat vc1 vc2 gain_db gain_625_db
let vc_top = $vc_top
let vc_bottom = $vc_bottom
setscale vc_top
wrdata gain_ends.dat vc_bottom
echo "vc_top_v = $vc_top"
echo "vc_bottom_v = $vc_bottom"
.endc

.end
