Minga chain response at maximum gain, with the VGA offset loop
* ------------------------------------------------------------------------------
* chain_ac.sp  Chain AC response at maximum gain, for the model
* ------------------------------------------------------------------------------
.include cells.spice
.include netlist/minga_chain.spice
.include netlist/minga_agc.spice
.include benches/harness/agc_forward.inc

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

* ---- Device, resting at maximum gain with no input ---------------------------
Xdut   inp inn outp outn vref ibias en vdd 0  minga_agc_forward

* ---- Load, 100 ohm differential and 100 fF per side --------------------------
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control
op
let vc  = v(xdut.vc)
let cmo = (v(outp) + v(outn))/2
echo "rest $&vc $&cmo"
ac dec 40 10 20g
let gain = mag((v(outp) - v(outn))/(v(sp) - v(sn)))
wrdata chain_ac.dat gain
.endc

.include header.spice
.end
