Minga output swing of PA3 and the output buffer in overload
* ------------------------------------------------------------------------------
* outbuf_limit.sp  Large-signal transfer of PA3 and OUTBUF, for the model
* ------------------------------------------------------------------------------
.include cells.spice

* ---- Supply, ibias and enable ------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Ven    en     0      {vdd}

* ---- Bias, with the other block inputs held off -------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias
Vuse1  ib_vga vdd 0
Vuse2  ib_pa1 vdd 0
Vuse3  ib_pa2 vdd 0
Vuse4  ib_ctl vdd 0
Vuse5  ib_osv vdd 0
Vuse6  ib_osc vdd 0
Vuse7  ib_det vdd 0
Vuse8  ib_ea  vdd 0

* ---- PA3 driven at the PA2 output common mode --------------------------------
Vcm    cm     0      {vdd - 0.36}
Vdif   dif    0      0
Ep     a3p    cm     dif    0   0.5
En     a3n    cm     dif    0  -0.5
Xpa3   a3p a3n a4p a4n ib_pa3 vdd 0                    minga_post
Xbuf   a4p a4n outp outn ib_buf vdd 0                  minga_outbuf

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control
dc vdif -0.72 0.72 0.01
let vout = v(outp) - v(outn)
wrdata outbuf_limit.dat vout
.endc

.include header.spice
.end
