Minga chain gain against vc, with the control split
* ------------------------------------------------------------------------------
* chain_gain.sp  Chain and VGA gain against vc, for the model
* ------------------------------------------------------------------------------
.include cells.spice
.include netlist/minga_chain.spice

* ---- Supply, ibias and enable ------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Ven    en     0      {vdd}

* ---- Bias --------------------------------------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias
XLDET  ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=4.4 as=4.4 pd=29 ps=29
* The chain offset loop senses the detector and is not part of this bench.
Vuse   ib_osc vdd    0
XLEA   ib_ea  ib_ea  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6  ps=4.6

* ---- Gain control, forced -----------------------------------------------------
Vvc    vc     0      0.3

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
* ---- Sweep of vc, gain at 10 MHz ---------------------------------------------
* The offset loops are open at 10 MHz and every stage pole lies far above it.
let vcs = 0.1
while vcs < 0.701
  alter vvc dc = vcs
  op
  let vc1 = v(xchain.vc1)
  let vc2 = v(xchain.vc2)
  set split = "$&vcs $&vc1 $&vc2"
  ac lin 1 10meg 10meg
  let gvga   = mag(v(xchain.a1p) - v(xchain.a1n))
  let gchain = mag(v(outp) - v(outn))
  echo "split $split $&gvga $&gchain"
  destroy all
  let vcs = vcs + 0.02
end
.endc

.include header.spice
.end
