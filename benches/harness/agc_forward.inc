* ------------------------------------------------------------------------------
* agc_forward.inc  minga_agc with the chain offset loop open at AC
* ------------------------------------------------------------------------------
* The chain offset loop follows the detector's envelopes, which carry no part
* of the data, so the data path's small-signal response is taken with that loop
* held at its operating point. Near idle the hold capacitors follow a small
* signal linearly, and the closed loop would show a high-pass corner near
* 5 MHz that data does not see. The wiring is that of minga_agc, except for
* the break between Xpk and Xosc (1 MH in series, 1 F across).
.subckt minga_agc_forward inp inn outp outn vref ibias en vdd vss

* ---- Bias --------------------------------------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd vss                            minga_bias

* ---- Forward chain -----------------------------------------------------------
Xchain inp inn outp outn vc a2p a2n ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf
+      ib_ctl ib_osv vdd vss                           minga_chain

* ---- AGC loop ----------------------------------------------------------------
Xpk    outp outn vref vpk vrp pkp pkn ib_det en vdd vss  minga_peakdet
Xea    vpk  vrp  vc   ib_ea en vdd vss                 minga_erramp

* ---- Chain offset loop, open at AC -------------------------------------------
Lbp    pkp  hp   1e6
Lbn    pkn  hn   1e6
Cbh    hp   hn   1
Xosc   hp   hn   a2p  a2n  ib_osc vdd vss              minga_offset_chain

* ---- Wire load estimates between blocks --------------------------------------
Cwire_vc   vc   vss  20f
Cwire_vpk  vpk  vss  10f
Cwire_vrp  vrp  vss  10f

.ends
