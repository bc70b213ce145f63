Minga acquisition of PRBS-7 at 200 mVpp after 1 us of idle input
* ------------------------------------------------------------------------------
* idle_then_200mv.sp  Idle input, then PRBS-7 at 200 mVpp
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param vref = 0.2
.include harness/chain_tran.inc

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
* Zero differential at the common mode until t_data, set by the stimulus file
.include stim/prbs7_idle_200mv.inc
.csparam t_data = {t_data}
Rsp    sp     inp    50
Rsn    sn     inn    50

.save i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 50p 1600n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let idd  = i(vdd)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata acquire.dat vout vc ib idd vclo vchi

* The post command measures from the first data edge, read from this file.
let t_start_ns = t_data*1e9
echo "t_start_ns" > t_start.dat
echo "$&t_start_ns" >> t_start.dat
.endc

.end
