* ------------------------------------------------------------------------------
* minga_chain.spice  Forward chain with control split and VGA offset loop
* ------------------------------------------------------------------------------
.subckt minga_chain inp inn outp outn vc a2p a2n ib_vga ib_pa1 ib_pa2 ib_pa3
+                   ib_buf ib_ctl ib_osv vdd vss

* ---- Gain control ------------------------------------------------------------
Xctrl  vc   vc1  vc2  ib_ctl vdd vss                   minga_ctrl

* ---- Forward chain -----------------------------------------------------------
Xvga   inp  inn  a1p  a1n  vc1  vc2  xp  xn  ib_vga vdd vss  minga_vga
Xpa1   a1p  a1n  a2p  a2n  ib_pa1 vdd vss                    minga_post
Xpa2   a2p  a2n  a3p  a3n  ib_pa2 vdd vss                    minga_post
Xpa3   a3p  a3n  a4p  a4n  ib_pa3 vdd vss                    minga_post
Xbuf   a4p  a4n  outp outn ib_buf vdd vss                    minga_outbuf

* ---- VGA offset loop ---------------------------------------------------------
* The chain loop senses the detector, so it is placed in minga_agc and corrects
* at a2 through the ports a2p and a2n.
Xosv   a1p  a1n  xp   xn   ib_osv vdd vss                    minga_offset

* ---- Wire load estimates between blocks --------------------------------------
Cwire_vc1  vc1  vss  20f
Cwire_vc2  vc2  vss  20f

.ends
