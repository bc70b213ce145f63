* ------------------------------------------------------------------------------
* chain_tran.inc  Chain transients at a fixed vref
* ------------------------------------------------------------------------------
.include chain_enable.inc

* ---- Amplitude reference -----------------------------------------------------
Vref   vref   0      {vref}
