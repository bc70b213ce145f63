Minga small-signal response at maximum gain, written out
* ------------------------------------------------------------------------------
* ac_curve.sp  Frequency response at maximum gain for the datasheet
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../netlist/minga_chain.spice
.include ../netlist/minga_agc.spice
.include harness/agc_forward.inc

* ---- Supply, references and enable -------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Vref   vref   0      0.2
Ven    en     0      {vdd}

* ---- Source, 100 ohm differential at 1.0 V common mode -----------------------
Vsp    sp     0      dc 1.0  ac 0.5
Vsn    sn     0      dc 1.0  ac 0.5 180
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device ------------------------------------------------------------------
Xdut   inp inn outp outn vref ibias en vdd 0  minga_agc_forward

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control
set wr_singlescale
set wr_vecnames

* ---- Operating point ---------------------------------------------------------
op
let vc   = v(xdut.vc)
let vchi = v(xdut.xea.nhi)
echo "# vc $&vc V, top clamp node $&vchi V"

* ---- Response ----------------------------------------------------------------
ac dec 50 1meg 20g
let gain_db   = db((v(outp) - v(outn))/(v(sp) - v(sn)))
let phase_deg = 180/pi*cph((v(outp) - v(outn))/(v(sp) - v(sn)))
wrdata ac_curve.dat gain_db phase_deg
meas ac g10m_db find gain_db at=10meg
let target = g10m_db - 3
meas ac f3db_hz when gain_db=target fall=1 from=10meg
let bw_mhz = f3db_hz/1e6
echo "gain_db = $&g10m_db"
echo "bw_mhz = $&bw_mhz"
.endc

.end
