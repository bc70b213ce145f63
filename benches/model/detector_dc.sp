Minga detector preamplifier and replica at DC
* ------------------------------------------------------------------------------
* detector_dc.sp  Detector preamplifier transfer and replica level
* ------------------------------------------------------------------------------
.include detector_dut.inc

Ven    en     0      {vdd}
Vdif   vdif   0      0

.control
dc vdif -0.3 0.3 0.01
let qp  = v(xpk.qp)
let qn  = v(xpk.qn)
let rp  = v(xpk.rp)
let pkp = v(pkp)
let vrp = v(vrp)
wrdata detector_dc.dat qp qn rp pkp vrp
.endc

.include header.spice
.end
