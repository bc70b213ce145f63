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

* ---- Chain held at a clamp level ---------------------------------------------
* vc inside minga_agc cannot be reached from the deck, and a large input would
* leave a data level in the offset loops, so the gain ends are taken from a
* second bias and chain with vc held at the integrator's clamp nodes (read from
* the device). These devices draw their own mismatch, so the result is a second
* sample of the same distribution rather than the same die.
Iref2  vdd    ibias2 100u
Xbias2 ibias2 en f_vga f_pa1 f_pa2 f_pa3 f_buf f_ctl f_osv f_osc
+      f_det f_ea vdd 0                                minga_bias

* The chain offset loop senses a detector, so the held chain gets its own
* detector, whose amplitude outputs go unused.
XLEA   f_ea   f_ea   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6  ps=4.6

Vhold  vhold  0      {0.083*vdd}
Rhold  vhold  vcf    10k

Rfp    cm     finp   50
Rfn    cm     finn   50
Xfix   finp finn foutp foutn vcf fa2p fa2n f_vga f_pa1 f_pa2 f_pa3 f_buf
+      f_ctl f_osv vdd 0                               minga_chain
Xfpk   foutp foutn vref fvpk fvrp fpkp fpkn f_det en vdd 0  minga_peakdet
Xfosc  fpkp fpkn fa2p fa2n f_osc vdd 0                 minga_offset_chain
Rfterm foutp  foutn  100
Cfp    foutp  0      100f
Cfn    foutn  0      100f

.control
set num_threads=1

* ---- Operating point, AGC and chain at the clamp node nlo --------------------
op
let vos = 1000*abs(v(outp) - v(outn))
let vc  = v(xdut.vc)
let nlo = v(xdut.xea.nlo)
let nhi = v(xdut.xea.nhi)
set vos_op = $&vos
set vc_op  = $&vc
set vc_lo  = $&nlo
set vc_hi  = $&nhi
alter vhold dc = $vc_lo
op
let vos = 1000*abs(v(foutp) - v(foutn))
set vos_min = $&vos

* ---- Cross-check, chain at the clamp node nhi --------------------------------
alter vhold dc = $vc_hi
op
let vos = 1000*abs(v(foutp) - v(foutn))
set vos_top = $&vos

* ---- Settling check ----------------------------------------------------------
* The offset loops settle in tens of microseconds, so the figure is taken from
* the operating point, and a short run from it shows that it is a resting state.
tran 1n 200n
let vout     = v(outp) - v(outn)
let last     = length(vout) - 1
let vc_end   = v(xdut.vc)[last]
let vos_tran = 1000*abs(vout[last])
let drift    = abs(vos_tran - $vos_op)
let vc_drift = abs(vc_end - $vc_op)

* ---- Figures -----------------------------------------------------------------
echo "# vc $vc_op V at the operating point, $&vc_end V after 200 ns"
echo "# integrator clamp nodes nlo $vc_lo V, nhi $vc_hi V"
echo "# offset $vos_op mV at the operating point, $&vos_tran mV after 200 ns"
if $vc_op < $vc_hi - 0.05*($vc_hi - $vc_lo)
  echo "# vos_mv not printed: vc is below the top of its swing"
else
  if drift > 0.5 + 0.05*$vos_op
    echo "# vos_mv not printed: the output moved by $&drift mV in 200 ns"
  else
    if vc_drift > 0.05
      echo "# vos_mv not printed: vc moved by $&vc_drift V in 200 ns"
    else
      echo "vos_mv = $vos_op"
    end
  end
end
echo "vos_min_mv = $vos_min"
echo "vos_top_mv = $vos_top"
.endc

.end
