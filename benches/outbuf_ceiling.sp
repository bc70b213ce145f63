Minga output buffer swing ceiling in overload
* ------------------------------------------------------------------------------
* outbuf_ceiling.sp  Swing ceiling of minga_outbuf driven by PA3
* ------------------------------------------------------------------------------

.param vdd = 1.8

* ---- Supply, ibias and enable ------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Ven    en     0      {vdd}

* ---- Bias --------------------------------------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias

* Unused outputs
Vuse1  ib_vga vdd 0
Vuse2  ib_pa1 vdd 0
Vuse3  ib_pa2 vdd 0
Vuse4  ib_ctl vdd 0
Vuse5  ib_osv vdd 0
Vuse6  ib_osc vdd 0
Vuse7  ib_det vdd 0
Vuse8  ib_ea  vdd 0

* ---- Drive, PA3 with an overloaded PA2 ahead of it ---------------------------
* The PA3 input is held within 0.36 V (the PA load drop) of its common mode,
* so no gate passes vdd, as in an overloaded chain.
Vcm    cm     0      {vdd - 0.36}
Vdif   dif    0      0
Ep     a3p    cm     dif    0   0.5
En     a3n    cm     dif    0  -0.5
Xpa3   a3p a3n a4p a4n ib_pa3 vdd 0                    minga_post

* ---- Device ------------------------------------------------------------------
Xbuf   a4p a4n outp outn ib_buf vdd 0                  minga_outbuf

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control
dc vdif -0.72 0.72 0.01
let vout = v(outp) - v(outn)
let vin4 = v(a4p) - v(a4n)
meas dc vknee   find vout at=0.6
meas dc vin4_knee find vin4 at=0.6
let last         = length(vout) - 1
let ceiling_mvpp = 1000*(vout[last] - vout[0])
let creep_pct    = 100*(vout[last] - vknee)/vout[last]
echo "# PA3 output $&vin4_knee V at 0.6 V of drive"
echo "# buffer output rises $&creep_pct % from 0.6 to 0.72 V of drive"
echo "ceiling_mvpp = $&ceiling_mvpp"
.endc

.end
