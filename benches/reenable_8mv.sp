Minga re-enable at 8 mVpp after regulating 200 mVpp
* ------------------------------------------------------------------------------
* reenable_8mv.sp  Power-down current and acquisition after re-enable
* ------------------------------------------------------------------------------

.param vdd        = 1.8
.param t_reenable = 800n
.csparam t_reenable = {t_reenable}
.include harness/chain_dut.inc

* ---- References and enable ---------------------------------------------------
* ibias comes from its own supply, so i(vdd) is the cell's current alone.
Vib    vib    0      {vdd}
Iref   vib    ibias  100u
Vref   vref   0      0.2

* en low at the operating point, high at 2 ns, low from 600 ns to t_reenable
Ven    en     0      pwl(0 0 2n 0 2.1n {vdd} 600n {vdd} 600.1n 0 {t_reenable} 0 {t_reenable + 0.1n} {vdd})

* ---- Source, 200 mVpp to 700 ns, then 8 mVpp ---------------------------------
.include stim/prbs7_reenable.inc
Rsp    sp     inp    50
Rsn    sn     inn    50

.save i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 50p 1400n
let vout = v(outp) - v(outn)
let vc   = v(xdut.vc)
let ib   = v(xdut.xbias.nrs)
let idd  = i(vdd)
let vclo = v(xdut.xea.nlo)
let vchi = v(xdut.xea.nhi)
wrdata acquire.dat vout vc ib idd vclo vchi

* The post command measures from the re-enable, read from this file.
let t_start_ns = t_reenable*1e9
echo "t_start_ns" > t_start.dat
echo "$&t_start_ns" >> t_start.dat

* ---- Power-down current ------------------------------------------------------
* Taken over the last 50 ns of en low, after the hold and integrator
* capacitors have been reset. The window ends 5 ns before t_reenable and must
* be moved with it.
meas tran idd_off avg i(vdd) from=745n to=795n
meas tran vc_off  find v(xdut.vc) at=795n
meas tran vc_top  find v(xdut.xea.nhi) at=795n
let idd_off_ua = -idd_off*1e6
echo "# vc $&vc_off V at the end of en low, nhi $&vc_top V"
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
