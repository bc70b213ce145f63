* ------------------------------------------------------------------------------
* detector_dut.inc  Detector with its bias and integrator load
* ------------------------------------------------------------------------------
.include cells.spice
.param out_cm = 1.0

* ---- Supply, ibias and references --------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Vref   vref   0      0.2

* ---- Bias, with the chain's inputs held off ------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias
Vuse1  ib_vga vdd 0
Vuse2  ib_pa1 vdd 0
Vuse3  ib_pa2 vdd 0
Vuse4  ib_pa3 vdd 0
Vuse5  ib_buf vdd 0
Vuse6  ib_osv vdd 0
Vuse7  ib_osc vdd 0

* ---- Pins at the output common mode, differential level from vdif ----------------
Bp     outp   0      V = out_cm + 0.5*v(vdif)
Bn     outn   0      V = out_cm - 0.5*v(vdif)
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

* ---- Detector, loaded by the integrator and the control split ------------------
Xpk    outp outn vref vpk vrp pkp pkn ib_det en vdd 0  minga_peakdet
Xea    vpk  vrp  vc   ib_ea en vdd 0                   minga_erramp
Xctrl  vc   vc1  vc2  ib_ctl vdd 0                     minga_ctrl
Cwire_vc   vc   0  20f
Cwire_vpk  vpk  0  10f
Cwire_vrp  vrp  0  10f
