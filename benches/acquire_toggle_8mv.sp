Minga acquisition from power-down, 1010 toggling data at 8 mVpp
* ------------------------------------------------------------------------------
* acquire_toggle_8mv.sp  Acquisition of 1010 toggling data at 8 mVpp
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param vref = 0.2
.include harness/chain_tran.inc

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
* vcm_shift moves the input common mode from 1.0 V
.param vcm_shift = 0
.include stim/toggle_8mv.inc
Vshp   spx    sp     {vcm_shift}
Vshn   snx    sn     {vcm_shift}
Rsp    spx    inp    50
Rsn    snx    inn    50

.save i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 50p 600n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let idd  = i(vdd)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata acquire.dat vout vc ib idd vclo vchi
.endc

.end
