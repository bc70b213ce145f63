Minga output offset at zero input, maximum and minimum gain
* ------------------------------------------------------------------------------
* offset.sp  Output offset at both ends of the gain range
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../netlist/minga_chain.spice
.include ../netlist/minga_agc.spice

* ---- Supply, references and enable -------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Vref   vref   0      0.2
Ven    en     0      {vdd}

* ---- Source, zero differential at 1.0 V common mode --------------------------
Vcm    cm     0      1.0
Rsp    cm     inp    50
Rsn    cm     inn    50

* ---- Device ------------------------------------------------------------------
Xdut   inp inn outp outn vref ibias en vdd 0  minga_agc

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

* ---- Chain forced to a clamp level ---------------------------------------------
Xbias2 ibias2 en b_vga b_pa1 b_pa2 b_pa3 b_buf b_ctl b_osv b_osc b_det b_ea
+      vdd 0  minga_bias
Iref2  vdd    ibias2 100u
Xchain inp2 inn2 out2p out2n vcf b_vga b_pa1 b_pa2 b_pa3 b_buf b_ctl
+      b_osv b_osc vdd 0  minga_chain
Rsp2   cm     inp2   50
Rsn2   cm     inn2   50
Rterm2 out2p  out2n  100
Cl2p   out2p  0      100f
Cl2n   out2n  0      100f
Vforce vforce 0      {0.083*vdd}
Rforce vforce vcf    28k
Rdet_ea b_det 0 1
Rea_ea  b_ea  0 1

.control
op
let vos     = abs(v(outp) - v(outn))
let vc      = v(xdut.vc)
let vchi    = v(xdut.xea.nhi)
let vclo    = v(xdut.xea.nlo)
let vosmin  = abs(v(out2p) - v(out2n))
print vos vc vchi vclo vosmin v(outp) v(outn) v(xdut.xchain.a1p) v(xdut.xchain.a1n) v(xdut.xchain.vc1) v(xdut.xchain.vc2)
print v(out2p) v(out2n) v(xchain.a1p) v(xchain.a1n) v(xchain.vc1) v(xchain.vc2)
.endc
.end
