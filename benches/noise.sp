Minga output and input-referred noise at maximum gain and at the 8 mVpp gain
* ------------------------------------------------------------------------------
* noise.sp  Noise at maximum gain and at the 8 mVpp gain
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../netlist/minga_chain.spice
.include ../netlist/minga_agc.spice
.include harness/agc_forward.inc

* ---- Solver ------------------------------------------------------------------
* Sparse 1.3 is named rather than left to the build's default, because under
* KLU ngspice-45 stops .noise with "Noise simulation is not (yet) supported
* with 'option KLU'" and the run gives no figure.
.options sparse

* ---- Supply, references and enable -------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Vref   vref   0      0.2
Ven    en     0      {vdd}

* ---- Source, 100 ohm differential at 1.0 V common mode -----------------------
* One differential source drives both sides through noiseless controlled
* sources, so that .noise refers the noise to the differential input.
Vcm    cm     0      1.0
Vin    sd     0      dc 0  ac 1
Esp    sp     cm     sd  0   0.5
Esn    sn     cm     sd  0  -0.5
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device ------------------------------------------------------------------
Xdut   inp inn outp outn vref ibias en vdd 0  minga_agc_forward

* ---- Gain hold ---------------------------------------------------------------
* With no input the loop rests at maximum gain. For the 8 mVpp gain Rhold is
* set to 1 ohm and Vhold moves vc. Rhold is noiseless, and at 1 Tohm it leaves
* the maximum-gain runs alone.
Rhold  xdut.vc  vhold  1e12  noisy=0
Vhold  vhold  0      0

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

* ---- Poly resistor noise check -----------------------------------------------
* A VGA load and a plain resistor, each fed 1 mA on a node of its own
Ipoly  0      npoly  dc 1m  ac 0
XRpoly npoly  0      0      sky130_fd_pr__res_high_po_5p73 l=4.5
Iplain 0      nplain dc 1m  ac 0
Rplain nplain 0      330

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* ---- Operating point ---------------------------------------------------------
op
let vc     = v(xdut.vc)
let vchi   = v(xdut.xea.nhi)
let vclo   = v(xdut.xea.nlo)
let rpoly  = v(npoly)/1m
let rplain = v(nplain)/1m
echo "# vc $&vc V, clamps $&vclo to $&vchi V"
set vc_op   = $&vc
set vchi_op = $&vchi
set vclo_op = $&vclo
set r_poly  = $&rpoly
set r_plain = $&rplain

* ---- Poly resistor noise check -----------------------------------------------
* The ratio of noise power per ohm is 1 when the kit's res_high_po makes the
* thermal noise of its resistance.
noise v(npoly) ipoly lin 1 100meg 100meg
let en = onoise_spectrum
set en_poly = $&en
noise v(nplain) iplain lin 1 100meg 100meg
let en = onoise_spectrum
let ratio = ($en_poly^2/$r_poly)/(en^2/$r_plain)
set poly_ratio = $&ratio
echo "# res_high_po_5p73 l=4.5 reads $r_poly ohm and $en_poly V/sqrt(Hz) at 100 MHz"

* ---- Noise at maximum gain ---------------------------------------------------
* ngspice's inoise_total integrates the input-referred density, which grows
* without bound above the bandwidth, so the input-referred rms is taken as the
* output rms over the gain at 100 MHz.
noise v(outp,outn) vin dec 50 1meg 10g 1
write noise_max.raw
let vn_out      = 1000*onoise_total
let vn_in_total = 1e6*inoise_total
set vn_out_max      = $&vn_out
set vn_in_total_max = $&vn_in_total
setplot previous
let en_nv = 1e9*inoise_spectrum
let eo_nv = 1e9*onoise_spectrum
wrdata noise_density.dat en_nv eo_nv

noise v(outp,outn) vin lin 1 100meg 100meg
let en100      = 1e9*inoise_spectrum
let gain100    = onoise_spectrum/inoise_spectrum
let vn_in      = 1000*$vn_out_max/gain100
let gain100_db = db(gain100)
set en_100m   = $&en100
set vn_in_max = $&vn_in
set gain_100m = $&gain100_db

* ---- Gain for 8 mVpp ---------------------------------------------------------
* Bisection on the held vc for a gain of 25 at 10 MHz, which brings 8 mVpp to
* 200 mVpp
alter rhold = 1
set lo = $vclo_op
set hi = $vc_op
repeat 20
  let mid = ($lo + $hi)/2
  set vc_try = $&mid
  alter vhold dc = $vc_try
  op
  ac lin 1 10meg 10meg
  let gain = mag(v(outp) - v(outn))
  if gain > 25
    set hi = $vc_try
  else
    set lo = $vc_try
  end
end
let mid = ($lo + $hi)/2
set vc_hold = $&mid
alter vhold dc = $vc_hold
op
ac lin 1 10meg 10meg
let gain_db = db(v(outp) - v(outn))
let miss_db = abs(gain_db - db(25))
set gain_8mv = $&gain_db
set miss_8mv = $&miss_db

noise v(outp,outn) vin dec 50 1meg 10g 1
write noise_8mv.raw
let vn_out = 1000*onoise_total
set vn_out_8mv = $&vn_out

* ---- Figures -----------------------------------------------------------------
echo "# gain at 100 MHz $gain_100m dB at maximum gain"
echo "# integral of the input-referred density from 1 MHz to 10 GHz $vn_in_total_max uV"
echo "# vc held at $vc_hold V for $gain_8mv dB at 10 MHz"
echo "poly_noise_ratio = $poly_ratio"
if $vc_op < $vchi_op
  echo "# vc below the top clamp in the operating point"
else
  echo "en_100m_nv = $en_100m"
  echo "vn_out_mv = $vn_out_max"
  echo "vn_in_uv = $vn_in_max"
end
* Q is the 100 mV half amplitude of the regulated output over the rms noise.
if $miss_8mv > 0.01
  echo "# vc does not reach the 8 mVpp gain between the clamps"
else
  let q = 100/$vn_out_8mv
  echo "vn_out_8mv_mv = $vn_out_8mv"
  echo "q_8mv = $&q"
end
.endc

.end
