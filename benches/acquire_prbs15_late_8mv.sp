Minga acquisition from an empty hold capacitor, PRBS-15 begun late at 8 mVpp
* ------------------------------------------------------------------------------
* acquire_prbs15_late_8mv.sp  PRBS-15 with its sparse stretch in the window
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param vref = 0.2
.include harness/chain_tran.inc

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
.include stim/prbs15_late_8mv.inc
Rsp    sp     inp    50
Rsn    sn     inn    50

.save i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 50p 1200n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let idd  = i(vdd)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata acquire.dat vout vc ib idd vclo vchi
.endc

.end
