* ------------------------------------------------------------------------------
* agc_inject.inc  Chain transients with vc broken for injection
* ------------------------------------------------------------------------------
* The wiring is that of minga_agc, except that the integrator drives vce and
* the control split reads vc, so that a series source between them injects
* into the closed loop. The split's input is a gate (about 0.2 pF with the
* wire), far above the integrator's zero network (1.92 k and 11.0 pF at tt).
.include ../../netlist/minga_chain.spice
.include ../../netlist/minga_agc.spice

.subckt minga_agc_inject inp inn outp outn vref ibias en vce vc vdd vss

* ---- Bias --------------------------------------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd vss                            minga_bias

* ---- Forward chain -----------------------------------------------------------
Xchain inp inn outp outn vc a2p a2n ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf
+      ib_ctl ib_osv vdd vss                           minga_chain

* ---- AGC loop, integrator on vce ---------------------------------------------
Xpk    outp outn vref vpk vrp pkp pkn ib_det en vdd vss  minga_peakdet
Xea    vpk  vrp  vce  ib_ea en vdd vss                 minga_erramp

* ---- Chain offset loop -------------------------------------------------------
Xosc   pkp  pkn  a2p  a2n  ib_osc vdd vss              minga_offset_chain

* ---- Wire load estimates between blocks --------------------------------------
Cwire_vc   vc   vss  20f
Cwire_vpk  vpk  vss  10f
Cwire_vrp  vrp  vss  10f

.ends

* ---- Supply, device and load ---------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
* en low at the operating point, raised at 2 ns
Ven    en     0      pwl(0 0 2n 0 2.1n {vdd})

Xdut   inp inn outp outn vref ibias en vce vc vdd 0  minga_agc_inject

Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.save outp outn vce vc xdut.xbias.nrs xdut.xea.nlo xdut.xea.nhi
