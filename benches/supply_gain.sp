Minga sensitivity of the chain gain to the supply
* ------------------------------------------------------------------------------
* supply_gain.sp  Gain modulation by supply tones, vc held
* ------------------------------------------------------------------------------

.param vdd = 1.8
* vc at this fraction of the integrator's clamped swing, 1 at maximum gain
.param vc_place = 1
.csparam vc_place = {vc_place}
* Carrier, supply tone amplitude, settling time and window
.param f_carrier = 200meg  a_supply = 5m  t_settle = 300n  t_win = 1u  out_peak = 0.1
.csparam f_carrier = {f_carrier}
.csparam a_supply = {a_supply}
.csparam t_settle = {t_settle}
.csparam t_win = {t_win}
.csparam out_peak = {out_peak}
.include ../netlist/minga_chain.spice

* ---- Supply with seven tones -------------------------------------------------
* a_supply each, on whole MHz, chosen so that no sideband about the 200 MHz
* carrier falls on another sideband, a supply tone or a carrier harmonic.
Vdd0   n0     0      {vdd}
Vs1    n1     n0     dc 0  sin(0 {a_supply} 1meg   0 0 0)
Vs3    n3     n1     dc 0  sin(0 {a_supply} 3meg   0 0 60)
Vs10   n10    n3     dc 0  sin(0 {a_supply} 10meg  0 0 180)
Vs31   n31    n10    dc 0  sin(0 {a_supply} 31meg  0 0 300)
Vs97   n97    n31    dc 0  sin(0 {a_supply} 97meg  0 0 120)
Vs293  n293   n97    dc 0  sin(0 {a_supply} 293meg 0 0 300)
Vs997  vdd    n293   dc 0  sin(0 {a_supply} 997meg 0 0 0)
Iref   vdd    ibias  100u
Ven    en     0      {vdd}
Vref   vref   0      0.2

* ---- Bias, detector and chain offset loop -------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias
Xpk    outp outn vref vpk vrp pkp pkn ib_det en vdd 0  minga_peakdet
Xosc   pkp  pkn  a2p  a2n  ib_osc vdd 0                minga_offset_chain
Cwire_vpk  vpk  0  10f
Cwire_vrp  vrp  0  10f

* ---- Integrator, for its clamp levels only ------------------------------------
* Above the AGC loop's crossover the integrator's capacitor holds vc against
* vss, so vc is forced from vss here.
Vpk    vpke   0      0
Vrp    vrpe   0      0
Xea    vpke vrpe vcl  ib_ea en vdd 0                   minga_erramp
Cwire_vcl  vcl  0  20f
Vvc    vc     0      0.5
Cwire_vc   vc   0  20f

* ---- Carrier, 100 ohm differential at 1.0 V common mode ----------------------
Vsp    sp     0      dc 1.0  ac 0.5      sin(1.0 1m {f_carrier} 0 0 0)
Vsn    sn     0      dc 1.0  ac 0.5 180  sin(1.0 1m {f_carrier} 0 0 180)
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
set wr_singlescale
set wr_vecnames

* ---- Ends of the integrator swing, and vc ------------------------------------
alter vpk dc = 0.25
alter vrp dc = 0.45
op
let top = v(vcl)
set vc_top = $&top
alter vpk dc = 0.45
alter vrp dc = 0.25
op
let bottom = v(vcl)
set vc_bottom = $&bottom
let vc_at = $vc_bottom + vc_place*($vc_top - $vc_bottom)
set vc_set = $&vc_at
alter vvc dc = $vc_set
echo "# vc $vc_set V, swing $vc_bottom to $vc_top V"

* ---- Carrier at 200 mVpp out -------------------------------------------------
ac lin 1 $&f_carrier $&f_carrier
let gain = mag((v(outp) - v(outn))/(v(sp) - v(sn)))
let gain_db = db(gain)
let side = out_peak/2/gain
echo "# chain gain at 200 MHz $&gain_db dB"
alter @vsp[sin] = [ 1.0 $&side $&f_carrier 0 0 0 ]
alter @vsn[sin] = [ 1.0 $&side $&f_carrier 0 0 180 ]

* ---- Tones -------------------------------------------------------------------
* t_settle for the offset loops to settle, then a window of whole periods
let t_stop = t_settle + t_win
tran 20p $&t_stop 0 20p
let vout = v(outp) - v(outn)
let vsupply = v(vdd)
linearize vout vsupply
wrdata supply.dat vout vsupply
let t_start_ns = t_settle*1e9
let t_win_ns = t_win*1e9
let carrier_mhz = f_carrier/1e6
let tone_mv = a_supply*1e3
let carrier_mv = out_peak*1e3
echo "t_start_ns t_win_ns carrier_mhz tone_mv carrier_mv" > supply_window.dat
echo "$&t_start_ns $&t_win_ns $&carrier_mhz $&tone_mv $&carrier_mv" >> supply_window.dat
echo "f_mhz" > supply_tones.dat
foreach frequency 1 3 10 31 97 293 997
  echo "$frequency" >> supply_tones.dat
end
.endc

.end
