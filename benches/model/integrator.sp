Minga AGC integrator current, capacitance, zero and clamps
* ------------------------------------------------------------------------------
* integrator.sp  Integrator of the AGC loop, for the model
* ------------------------------------------------------------------------------
.include cells.spice
.param vrp_level = 0.48

* ---- Supply, ibias and enable ------------------------------------------------
Vdd    vdd    0      {vdd}
Iref   vdd    ibias  100u
Ven    en     0      {vdd}

* ---- Bias, with the chain's inputs held off ------------------------------------
Xbias  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc
+      ib_det ib_ea vdd 0                              minga_bias
Vuse1  ib_vga vdd 0
Vuse2  ib_pa1 vdd 0
Vuse3  ib_pa2 vdd 0
Vuse4  ib_pa3 vdd 0
Vuse5  ib_buf vdd 0
Vuse6  ib_osv vdd 0
Vuse7  ib_osc vdd 0
XLDET  ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=4.4 as=4.4 pd=29 ps=29

* ---- Detector levels, vpk about the replica level ---------------------------------
Vrp    vrp    0      {vrp_level}
Vdif   dif    0      0
Epk    vpk    vrp    dif    0  1

* ---- Integrator with the control split on vc ------------------------------------
Xea    vpk  vrp  vc   ib_ea en vdd 0                   minga_erramp
Xctrl  vc   vc1  vc2  ib_ctl vdd 0                     minga_ctrl
Cwire_vc   vc   0  20f

* ---- Hold of vc for the DC and AC runs --------------------------------------------
Rhold  vc     vh     1
Vhold  vh     0      dc 0.35
Itest  0      vc     dc 0 ac 1

.control
* ---- Output current against vpk - vrp, vc held mid-range --------------------------
dc vdif -0.3 0.3 0.005
let iout = -i(vhold)
wrdata integrator_dc.dat iout
destroy all

* ---- Impedance of vc, held through 1 G ----------------------------------------
alter rhold = 1e9
ac dec 10 100k 1g
let zr = real(v(vc))
let zi = imag(v(vc))
wrdata integrator_ac.dat zr zi
destroy all

* ---- Clamped rest levels, driven down and then up ----------------------------------
alter rhold = 1e15
alter vdif pwl = [ 0 0.1 300n 0.1 300.1n -0.2 ]
tran 1n 700n
let vcv = v(vc)
set wr_singlescale
wrdata integrator_tran.dat vcv
.endc

.include header.spice
.end
