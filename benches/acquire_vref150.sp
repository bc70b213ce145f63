Minga acquisition at vref = 150 mV from an empty hold capacitor, PRBS-7 at 200 mVpp
* ------------------------------------------------------------------------------
* acquire_vref150.sp  Acquisition of PRBS-7 at 200 mVpp, bottom of the vref range
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param vref = 0.15
.include harness/chain_tran.inc

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
.include stim/prbs7_200mv.inc
Rsp    sp     inp    50
Rsn    sn     inn    50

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
