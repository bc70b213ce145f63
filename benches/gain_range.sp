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

* ---- Detector and chain offset loop ------------------------------------------
* The chain offset loop senses the detector's hold capacitors, so the
* detector is placed on the output, and its amplitude outputs go unused. The
* loop sets the operating point and is open at AC, as in agc_forward.inc.
Vref   vref   0      0.2
Xpk    outp outn vref dvpk dvrp pkp pkn ib_det en vdd 0  minga_peakdet
Lbp    pkp  hp   1e6
Lbn    pkn  hn   1e6
Cbh    hp   hn   1
Xosc   hp   hn   a2p  a2n  ib_osc vdd 0                minga_offset_chain

* ---- Gain control ------------------------------------------------------------
* The integrator is driven hard one way and then the other, so vc rests where
* its own clamps hold it. vrp above vpk gives the top (maximum gain), vpk above
* vrp the bottom. The levels are set in the control block.
Vpk    vpk    0      0
Vrp    vrp    0      0
Xea    vpk  vrp  vc   ib_ea en vdd 0                   minga_erramp
Cwire_vc   vc   0  20f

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

* ---- Replicas of the PA1 input pair ------------------------------------------
* Each replica is held at the node voltages of one PA1 input device, because
* the cell's own devices lose their names once the layout is extracted.
* Saturation margin is Vds less the replica's BSIM Vdsat at that bias.
E1d    r1d    0      a2n               0  1
E1g    r1g    0      xchain.a1p        0  1
E1s    r1s    0      xchain.xpa1.tail  0  1
E2d    r2d    0      a2p               0  1
E2g    r2g    0      xchain.a1n        0  1
E2s    r2s    0      xchain.xpa1.tail  0  1
XR1    r1d r1g r1s 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5 as=5 pd=40 ps=40
XR2    r2d r2g r2s 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5 as=5 pd=40 ps=40

.control
set num_threads=1

* ---- Maximum gain, vc at the top clamp ---------------------------------------
* 0.2 V apart saturates the degenerated pair and turns the overload boost
* fully on. The vc ends moved under 20 mV between 0.1 and 0.3 V apart.
let vin_low  = 0.25
let vin_high = 0.45
alter vpk dc = vin_low
alter vrp dc = vin_high
op
let m1     = v(r1d) - v(r1s) - @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let m2     = v(r2d) - v(r2s) - @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let margin = (m1 + m2 - abs(m1 - m2))/2
let cm     = (v(xchain.a1p) + v(xchain.a1n))/2
let vcdc   = v(vc)
let nhi    = v(xea.nhi)
let nlo    = v(xea.nlo)
set margin_top = $&margin
set cm_top     = $&cm
set vc_top     = $&vcdc
set vc_nhi     = $&nhi
set vc_nlo     = $&nlo
ac lin 1 10meg 10meg
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
set gain_top = $&gain
ac lin 1 625meg 625meg
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
set gain_top_625 = $&gain

* ---- Minimum gain, vc at the bottom clamp ------------------------------------
alter vpk dc = vin_high
alter vrp dc = vin_low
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
ac lin 1 625meg 625meg
let gain = db((v(outp) - v(outn))/(v(sp) - v(sn)))
set gain_bottom_625 = $&gain

* ---- Figures -----------------------------------------------------------------
echo "# vc_top_v = $vc_top"
echo "# vc_bottom_v = $vc_bottom"
echo "# clamp nodes nhi $vc_nhi V, nlo $vc_nlo V"
echo "# a1 common mode top $cm_top V, bottom $cm_bottom V"
echo "# PA1 margin top $margin_top V, bottom $margin_bottom V"
let gmax_db             = $gain_top
let gmin_db             = $gain_bottom
let gmax_625_db         = $gain_top_625
let gmin_625_db         = $gain_bottom_625
let range_10_db         = gmax_db - gmin_db
let range_625_db        = gmax_625_db - gmin_625_db
let range_db            = (range_10_db + range_625_db - abs(range_10_db - range_625_db))/2
let gain_headroom_db    = gmax_db - 28
let pa1_margin_mv       = 500*($margin_top + $margin_bottom - abs($margin_top - $margin_bottom))
let vga_cm_excursion_mv = 1000*abs($cm_bottom - $cm_top)
echo "gmax_db = $&gmax_db"
echo "gmin_db = $&gmin_db"
echo "gmax_625_db = $&gmax_625_db"
echo "gmin_625_db = $&gmin_625_db"
echo "range_10_db = $&range_10_db"
echo "range_625_db = $&range_625_db"
echo "range_db = $&range_db"
echo "gain_headroom_db = $&gain_headroom_db"
echo "pa1_margin_mv = $&pa1_margin_mv"
echo "vga_cm_excursion_mv = $&vga_cm_excursion_mv"
.endc

.end
