* ------------------------------------------------------------------------------
* chain_enable.inc  Chain transients with ibias and a start from power-down
* ------------------------------------------------------------------------------
.include chain_dut.inc

* ---- ibias reference and enable ----------------------------------------------
Iref   vdd    ibias  100u
* en low at the operating point, raised at 2 ns
Ven    en     0      pwl(0 0 2n 0 2.1n {vdd})
