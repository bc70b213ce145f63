Minga AGC loop response to 1 dB steps of vref, PRBS-7 at 8 mVpp
* ------------------------------------------------------------------------------
* agc_loop_8mv.sp  Loop response to vref steps at 8 mVpp
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include harness/chain_enable.inc

* ---- Amplitude reference, stepped --------------------------------------------
* 1 dB up at 1.2 us and back at 4.2 us. Acquisition ends within 0.4 us at
* every corner, so the envelope has settled well before the first step, and
* each 3 us segment holds over five times the slowest settling (466 ns at
* 8 mVpp and ff_hot, design note 29).
.param t_up = 1200n t_down = 4200n
.csparam t_up = {t_up}
.csparam t_down = {t_down}
Vref   vref   0      pwl(0 0.2 {t_up} 0.2 {t_up + 1n} 0.224404 {t_down} 0.224404 {t_down + 1n} 0.2)

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
.include stim/prbs7_loop_8mv.inc
Rsp    sp     inp    50
Rsn    sn     inn    50

.control
set wr_singlescale
set wr_vecnames
* 50 ps steps read the envelope within 0.2 mV of 20 ps steps (agc_loop_8mv, tt)
* at 40 % of the CPU time.
tran 50p 7200n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata loop.dat vout vc ib vclo vchi

* The post command reads the step times from this file.
let t_up_ns = t_up*1e9
let t_down_ns = t_down*1e9
echo "t_up_ns t_down_ns" > t_steps.dat
echo "$&t_up_ns $&t_down_ns" >> t_steps.dat
.endc

.end
