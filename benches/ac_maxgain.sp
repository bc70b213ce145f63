Minga small-signal gain and bandwidth at maximum gain
* ------------------------------------------------------------------------------
* ac_maxgain.sp  Small-signal gain and bandwidth at maximum gain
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

* ---- Operating point ---------------------------------------------------------
op
let vc   = v(xdut.vc)
let vchi = v(xdut.xea.nhi)
let vclo = v(xdut.xea.nlo)
let vc1  = v(xdut.xchain.vc1)
let vc2  = v(xdut.xchain.vc2)
let vpk  = v(xdut.vpk)
let vrp  = v(xdut.vrp)
let ib   = v(xdut.xbias.nrs)
echo "# vc $&vc V, clamps $&vclo to $&vchi V, vc1 $&vc1 V, vc2 $&vc2 V"
echo "# vpk $&vpk V, vrp $&vrp V, constant-gm resistor $&ib V"
set vc_op   = $&vc
set vchi_op = $&vchi

* ---- Gain and bandwidth ------------------------------------------------------
ac dec 100 1meg 20g
let gdb = db((v(outp) - v(outn))/(v(sp) - v(sn)))
meas ac g10m_db  find gdb at=10meg
let target = g10m_db - 3
meas ac f3db_hz  when gdb=target fall=1 from=10meg
meas ac gpeak_db max gdb from=10meg to=100meg
meas ac gdip_db  min gdb from=10meg to=100meg
meas ac g1m_db   find gdb at=1meg
let gain_db = g10m_db
let bw_mhz  = f3db_hz/1e6
let flat_db = max(abs(gpeak_db - g10m_db), abs(gdip_db - g10m_db))
let lf_db   = g1m_db - g10m_db
echo "# gain at 1 MHz less gain at 10 MHz $&lf_db dB"

* ---- Figures -----------------------------------------------------------------
* Below the top clamp the chain is off its maximum gain, so nothing is printed.
if $vc_op < $vchi_op
  echo "# vc below the top clamp in the operating point"
else
  echo "gain_db = $&gain_db"
  echo "bw_mhz = $&bw_mhz"
  echo "flat_10_100mhz_db = $&flat_db"
end
.endc

.end
