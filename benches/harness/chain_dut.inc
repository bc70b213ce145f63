* ------------------------------------------------------------------------------
* chain_dut.inc  Supply, device and load of the chain transients
* ------------------------------------------------------------------------------
.include ../../netlist/minga_chain.spice
.include ../../netlist/minga_agc.spice

* ---- Supply ------------------------------------------------------------------
Vdd    vdd    0      {vdd}

* ---- Device ------------------------------------------------------------------
Xdut   inp inn outp outn vref ibias en vdd 0  minga_agc

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.save outp outn xdut.vc xdut.xbias.nrs xdut.xea.nlo xdut.xea.nhi
