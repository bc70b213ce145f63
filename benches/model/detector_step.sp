Minga detector attack and decay on stepped square waves and PRBS-7
* ------------------------------------------------------------------------------
* detector_step.sp  Detector attack and decay, for the model
* ------------------------------------------------------------------------------
.include detector_dut.inc

* ---- Enable from power-down ----------------------------------------------------
Ven    en     0      pwl(0 0 2n 0 2.1n {vdd})

* ---- Square wave of two ones and two zeros, then PRBS-7 ---------------------------
* The square wave steps at bit centres: 200 mVpp from 61.6 ns, none from
* 199.2 ns and 300 mVpp from 336.8 ns. PRBS-7 at 200 mVpp follows from 420 ns.
* With no signal the followers are off, so the hold capacitors fall at the
* bleed alone.
Vpol   pol    0      pulse(-1 1 0 60p 60p 1.54n 3.2n)
Vamp   amp    0      pwl(0 0 61.6n 0 61.7n 0.1 199.2n 0.1 199.3n 0 336.8n 0 336.9n 0.15)
.include benches/stim/prbs7_200mv.inc
Bdif   vdif   0      V = time < 420n ? v(pol)*v(amp) : v(sp) - v(sn)

.control
tran 20p 600n
let vd  = v(outp) - v(outn)
let qp  = v(xpk.qp)
let qn  = v(xpk.qn)
let pkp = v(pkp)
let pkn = v(pkn)
let rst = v(xpk.rst)
let vpk = v(vpk)
let vrp = v(vrp)
let ib  = v(xbias.nrs)
set wr_singlescale
wrdata detector_step.dat vd qp qn pkp pkn vpk vrp rst ib
.endc

.include header.spice
.end
