Minga offset-cancellation loops, double injection at maximum gain
* ------------------------------------------------------------------------------
* offset_loop.sp  Loop gain and high-pass corner of the offset loops
* ------------------------------------------------------------------------------

.param vdd = 1.8

* ---- Supply, references and enable -------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Vref   vref   0      0.2
Ven    en     0      {vdd}

* ---- Source, 100 ohm differential at 1.0 V common mode -----------------------
Vsp    sp     0      dc 1.0  ac 0
Vsn    sn     0      dc 1.0  ac 0 180
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device ------------------------------------------------------------------
* The loops are wired inside minga_chain, so the deck repeats the wiring of
* minga_agc and minga_chain from the cells. It differs from those netlists only
* in the injection sources between each offset cell and its correction nodes.
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias

Xctrl  vc   vc1  vc2  ib_ctl vdd 0                     minga_ctrl
Xvga   inp  inn  a1p  a1n  vc1  vc2  xp  xn  ib_vga vdd 0  minga_vga
Xpa1   a1p  a1n  a2p  a2n  ib_pa1 vdd 0                    minga_post
Xpa2   a2p  a2n  a3p  a3n  ib_pa2 vdd 0                    minga_post
Xpa3   a3p  a3n  a4p  a4n  ib_pa3 vdd 0                    minga_post
Xbuf   a4p  a4n  outp outn ib_buf vdd 0                    minga_outbuf
Xosv   a1p  a1n  cvp  cvn  ib_osv vdd 0                    minga_offset
Xosc   pkp  pkn  ccp  ccn  ib_osc vdd 0                    minga_offset_chain
Cwire_vc1  vc1  0  20f
Cwire_vc2  vc2  0  20f

Xpk    outp outn vref vpk vrp pkp pkn ib_det en vdd 0  minga_peakdet
Xea    vpk  vrp  vc   ib_ea en vdd 0                   minga_erramp
Cwire_vc   vc   0  20f
Cwire_vpk  vpk  0  10f
Cwire_vrp  vrp  0  10f

* ---- Injection, VGA loop -----------------------------------------------------
* Series sources carry the voltage injection and measure the current toward
* the offset cell. Every source is 0 V or 0 A at DC.
Vjvp   xp     cvp    dc 0  ac 0
Vjvn   xn     cvn    dc 0  ac 0 180
Ijvp   0      xp     dc 0  ac 0
Ijvn   0      xn     dc 0  ac 0 180

* ---- Injection, chain loop ---------------------------------------------------
Vjcp   a2p    ccp    dc 0  ac 0
Vjcn   a2n    ccn    dc 0  ac 0 180
Ijcp   0      a2p    dc 0  ac 0
Ijcn   0      a2n    dc 0  ac 0 180

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control
set num_threads=1

* ---- Operating point ---------------------------------------------------------
op
let vos = 1000*abs(v(outp) - v(outn))
let vcdc = v(vc)
let nhi = v(xea.nhi)
set vos_op = $&vos
set vc_op  = $&vcdc
set vc_hi  = $&nhi
echo "# vc $vc_op V (nhi $vc_hi V), output offset $vos_op mV"

* ---- VGA loop, voltage then current injection --------------------------------
* The injected differential current is 1 A, so the load side takes 1 - iback,
* where iback is the current returning into the offset cell.
alter @vjvp[acmag] = 0.5
alter @vjvn[acmag] = 0.5
ac dec 20 10 1g
let tv = -(v(cvp) - v(cvn))/(v(xp) - v(xn))
set plot_tv = $curplot
alter @vjvp[acmag] = 0
alter @vjvn[acmag] = 0
alter @ijvp[acmag] = 0.5
alter @ijvn[acmag] = 0.5
ac dec 20 10 1g
let iback = i(vjvp) - i(vjvn)
let ti = iback/(1 - iback)
let tv = {$plot_tv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tdc = tmag[0]
set t_vga_dc = $&tdc
let ph0 = tph[0]
set ph_vga_dc = $&ph0
set has_vga = 0
set why_vga = "loop gain below unity at every frequency"
if abs(ph0) > 90
  set why_vga = "loop gain not negative feedback at 10 Hz"
end
if vecmax(tmag) > 1 & abs(ph0) < 90
  meas ac fu_vga_hz when tmag=1 fall=last
  meas ac ph_vga_deg find tph at=fu_vga_hz
  let pm = 180 + ph_vga_deg
  let fu = fu_vga_hz/1e3
  set pm_vga = $&pm
  set fu_vga = $&fu
  set has_vga = 1
end
alter @ijvp[acmag] = 0
alter @ijvn[acmag] = 0

* ---- Chain loop, voltage then current injection ------------------------------
alter @vjcp[acmag] = 0.5
alter @vjcn[acmag] = 0.5
ac dec 20 10 1g
let tv = -(v(ccp) - v(ccn))/(v(a2p) - v(a2n))
set plot_tv = $curplot
alter @vjcp[acmag] = 0
alter @vjcn[acmag] = 0
alter @ijcp[acmag] = 0.5
alter @ijcn[acmag] = 0.5
ac dec 20 10 1g
let iback = i(vjcp) - i(vjcn)
let ti = iback/(1 - iback)
let tv = {$plot_tv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tdc = tmag[0]
set t_chain_dc = $&tdc
let ph0 = tph[0]
set ph_chain_dc = $&ph0
set has_chain = 0
set why_chain = "loop gain below unity at every frequency"
if abs(ph0) > 90
  set why_chain = "loop gain not negative feedback at 10 Hz"
end
if vecmax(tmag) > 1 & abs(ph0) < 90
  meas ac fu_chain_hz when tmag=1 fall=last
  meas ac ph_chain_deg find tph at=fu_chain_hz
  let pm = 180 + ph_chain_deg
  let fu = fu_chain_hz/1e3
  set pm_chain = $&pm
  set fu_chain = $&fu
  set has_chain = 1
end
alter @ijcp[acmag] = 0
alter @ijcn[acmag] = 0

* ---- Input to output, both loops closed --------------------------------------
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac dec 20 10 1g
let h = mag((v(outp) - v(outn))/(v(sp) - v(sn)))
let hdb = db(h)
let hpass = vecmax(hdb)
let hdc = hdb[0]
set h_pass = $&hpass
set h_dc = $&hdc
set has_fhp = 0
if hdc < hpass - 3
  let level = hpass - 3
  meas ac fhp_hz when hdb=level rise=1
  let fhpk = fhp_hz/1e3
  set fhp = $&fhpk
  set has_fhp = 1
end

* ---- Figures -----------------------------------------------------------------
echo "# loop gain at 10 Hz, VGA loop $t_vga_dc at $ph_vga_dc deg"
echo "# loop gain at 10 Hz, chain loop $t_chain_dc at $ph_chain_dc deg"
echo "# gain from input to output $h_pass dB in the passband, $h_dc dB at 10 Hz"
if $has_vga = 0
  echo "# pm_vga_deg not printed: $why_vga"
else
  echo "# VGA loop unity gain at $fu_vga kHz"
  echo "pm_vga_deg = $pm_vga"
end
if $has_chain = 0
  echo "# pm_chain_deg not printed: $why_chain"
else
  echo "# chain loop unity gain at $fu_chain kHz"
  echo "pm_chain_deg = $pm_chain"
end
* A loop that is missing or of the wrong sign withholds pm_deg, so that the
* row fails rather than reading the other loop alone.
if $has_vga = 0
  echo "# pm_deg not printed: the VGA loop has no phase margin"
else
  if $has_chain = 0
    echo "# pm_deg not printed: the chain loop has no phase margin"
  else
    if $pm_vga < $pm_chain
      echo "pm_deg = $pm_vga"
    else
      echo "pm_deg = $pm_chain"
    end
  end
end
if $has_fhp = 0
  echo "# fhp_khz not printed: the gain at 10 Hz is within 3 dB of the passband"
else
  echo "fhp_khz = $fhp"
end
.endc

.end
