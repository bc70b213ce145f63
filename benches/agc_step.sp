Minga response to 20 dB input steps, PRBS-7 at 20, 200 and 20 mVpp
* ------------------------------------------------------------------------------
* agc_step.sp  Settling after 20 dB input steps
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param vref = 0.2
.include harness/chain_tran.inc

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
.include stim/prbs7_step.inc
.csparam t_level1 = {t_level1}
.csparam t_level2 = {t_level2}
Rsp    sp     inp    50
Rsn    sn     inn    50

.control
set wr_singlescale
set wr_vecnames
* The stop time is the end of the stimulus, 0.7 us after the step down.
tran 50p 2050n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata step.dat vout vc ib vclo vchi

* The post command reads the step times, set by the stimulus, from this file.
let t_up_ns = t_level1*1e9
let t_down_ns = t_level2*1e9
echo "t_up_ns t_down_ns" > t_steps.dat
echo "$&t_up_ns $&t_down_ns" >> t_steps.dat
.endc

.end
