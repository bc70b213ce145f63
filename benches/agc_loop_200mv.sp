Minga AGC loop gain by injection at vc, PRBS-7 at 200 mVpp
* ------------------------------------------------------------------------------
* agc_loop_200mv.sp  AGC loop gain by injection at 200 mVpp
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include harness/agc_inject.inc

* ---- Amplitude reference -----------------------------------------------------
Vref   vref   0      0.2

* ---- Source, 100 ohm differential with 60 ps edges ---------------------------
.include stim/prbs7_loop_200mv.inc
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Injection ---------------------------------------------------------------
* Seven tones at odd multiples, from 3 to 15, of 1/t_win, where t_win holds 24
* periods of PRBS-7 (101.6 ns). At 200 mVpp the loop crosses over near 4 MHz,
* so the window is shorter and the tones higher than at 8 mVpp. Over the
* window every tone and the pattern's ripple are orthogonal, odd multiples
* keep second-order products off the tones, and the lowest tone has three
* periods to stand apart from the slow drift of the offset loops. The phases
* spread the peak of the sum.
.param t_win = 2438.4n  t_start = 1000n  a_tone = 1m
.csparam t_win = {t_win}
.csparam t_start = {t_start}
.csparam a_tone = {a_tone}
Vt3    vc     nt3    dc 0  sin(0 {a_tone} {3/t_win}  0 0 0)
Vt5    nt3    nt5    dc 0  sin(0 {a_tone} {5/t_win}  0 0 309)
Vt7    nt5    nt7    dc 0  sin(0 {a_tone} {7/t_win}  0 0 206)
Vt9    nt7    nt9    dc 0  sin(0 {a_tone} {9/t_win}  0 0 51)
Vt11   nt9    nt11   dc 0  sin(0 {a_tone} {11/t_win} 0 0 206)
Vt13   nt11   nt13   dc 0  sin(0 {a_tone} {13/t_win} 0 0 309)
Vt15   nt13   vce    dc 0  sin(0 {a_tone} {15/t_win} 0 0 0)

.save vt3#branch

.control
set wr_singlescale
set wr_vecnames
let t_stop = t_start + t_win
tran 50p $&t_stop
let vout = v(outp) - v(outn)
let ib   = v(xdut.xbias.nrs)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
let iinj = i(vt3)
wrdata loop.dat vout vc vce iinj ib vclo vchi

* The post command reads the window and the tones from these files.
let t_start_ns = t_start*1e9
let t_win_ns = t_win*1e9
let a_tone_v = a_tone
* The integrator's zero network, read from the circuit, against which the
* split's input impedance is judged
let zero_ohm = @r.xdut.xea.xrz.x0.rbody[resistance] + @r.xdut.xea.xrz.x0.rhead[resistance]
let integrator_farad = @c.xdut.xea.xci.c1[capacitance]
echo "t_start_ns t_win_ns a_tone_v zero_ohm integrator_farad" > injection.dat
echo "$&t_start_ns $&t_win_ns $&a_tone_v $&zero_ohm $&integrator_farad" >> injection.dat
echo "bin" > tones.dat
foreach bin 3 5 7 9 11 13 15
  echo "$bin" >> tones.dat
end
.endc

.end
