* ------------------------------------------------------------------------------
* minga_agc.spice  Minga automatic gain control amplifier
* ------------------------------------------------------------------------------
.subckt minga_agc inp inn outp outn vref ibias en vdd vss

* ---- Bias --------------------------------------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd vss                            minga_bias

* ---- Forward chain -----------------------------------------------------------
Xchain inp inn outp outn vc a2p a2n ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf
+      ib_ctl ib_osv vdd vss                           minga_chain

* ---- AGC loop ----------------------------------------------------------------
Xpk    outp outn vref vpk vrp pkp pkn ib_det en vdd vss  minga_peakdet
Xea    vpk  vrp  vc   ib_ea en vdd vss                 minga_erramp

* ---- Chain offset loop -------------------------------------------------------
Xosc   pkp  pkn  a2p  a2n  ib_osc vdd vss              minga_offset_chain

* ---- Wire load estimates between blocks --------------------------------------
Cwire_vc   vc   vss  20f
Cwire_vpk  vpk  vss  10f
Cwire_vrp  vrp  vss  10f

.ends
