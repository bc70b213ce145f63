Minga response to 20 dB input steps, PRBS-7 at 20, 200 and 20 mVpp
* ------------------------------------------------------------------------------
* agc_step.sp  Settling after 20 dB input steps
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../netlist/minga_chain.spice
.include ../netlist/minga_agc.spice

* ---- Supply, references and enable -------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Vref   vref   0      0.2
* en low at the operating point, raised at 2 ns
Ven    en     0      pwl(0 0 2n 0 2.1n {vdd})

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
.include stim/prbs7_step.inc
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device ------------------------------------------------------------------
Xdut   inp inn outp outn vref ibias en vdd 0  minga_agc

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.save outp outn xdut.vc xdut.xbias.nrs xdut.xea.nlo xdut.xea.nhi

.control
set wr_singlescale
set wr_vecnames
tran 50p 1450n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata step.dat vout vc ib vclo vchi
.endc

.end
