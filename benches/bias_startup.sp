Minga bias start-up testbench
* ------------------------------------------------------------------------------
* bias_startup.sp  Start-up and enable of minga_bias
* ------------------------------------------------------------------------------

.param vdd = 1.8

* Gear integration, because trapezoidal steps rang by +-6 uA in the block
* currents once the disabled outputs were grounded.
.options method=gear

* ---- Supply, ibias and enable ------------------------------------------------
* The op takes the dc values (en high, steady supply). The transients start from
* the pwl values, so the supply ramps from zero with en low.
VDD    vdd    0      dc {vdd}  pwl(0 0 1u {vdd})
VMDD   vdd    vddip  0

* IIB is fed ahead of VMDD, so the supply figures hold the cell's own current.
IIB    vdd    ibias  dc 100u   pwl(0 0 1u 100u)

* en is vdd gated by the step, or vdd itself once VTIE is raised.
VSTEP  enlog  0      dc 1      pwl(0 0 2u 0 2.001u 1 3u 1 3.001u 0 4u 0 4.001u 1
+                                  5u 1 5.001u 0 6u 0 6.001u 1)
VTIE   entie  0      dc 0
BEN    en     0      v = v(vdd) * max(v(enlog), v(entie))

* ---- Bias cell ---------------------------------------------------------------
XBIAS  ibias en ib_vga ib_pa1 ib_pa2 ib_pa3 ib_buf ib_ctl ib_osv ib_osc ib_det
+      ib_ea vddip 0 minga_bias

* ---- Block loads -------------------------------------------------------------
VMVGA  ib_vga  lvga  0
VMPA1  ib_pa1  lpa1  0
VMPA2  ib_pa2  lpa2  0
VMPA3  ib_pa3  lpa3  0
VMBUF  ib_buf  lbuf  0
VMCTL  ib_ctl  lctl  0
VMOSV  ib_osv  losv  0
VMOSC  ib_osc  losc  0
VMDET  ib_det  ldet  0
VMEA   ib_ea   lea   0

* Diode loads near 0.75 V
XLVGA  lvga  lvga  0  0  sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPA1  lpa1  lpa1  0  0  sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPA2  lpa2  lpa2  0  0  sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPA3  lpa3  lpa3  0  0  sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLBUF  lbuf  lbuf  0  0  sky130_fd_pr__nfet_01v8 w=6  l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLCTL  lctl  lctl  0  0  sky130_fd_pr__nfet_01v8 w=6  l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLOSV  losv  losv  0  0  sky130_fd_pr__nfet_01v8 w=6  l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLOSC  losc  losc  0  0  sky130_fd_pr__nfet_01v8 w=6  l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLDET  ldet  ldet  0  0  sky130_fd_pr__nfet_01v8 w=6  l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLEA   lea   lea   0  0  sky130_fd_pr__nfet_01v8 w=6  l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.save v(vdd) v(en) i(vmdd) i(vmvga) i(vmpa1) i(vmpa2) i(vmpa3) i(vmbuf) i(vmctl)
+     i(vmosv) i(vmosc) i(vmdet) i(vmea)

.control
set wr_singlescale
set wr_vecnames

* ---- Live operating point ----------------------------------------------------
op
foreach name vga pa1 pa2 pa3 buf ctl osv osc det ea
  let i_$name = i(vm$name)
end
wrdata startup_op.dat i_vga i_pa1 i_pa2 i_pa3 i_buf i_ctl i_osv i_osc i_det i_ea

let iq_bias = i(vmdd)
foreach name vga pa1 pa2 pa3 buf ctl osv osc det ea
  let iq_bias = iq_bias - i_$name
end

let ib_vga_ua  = i_vga * 1e6
let ib_pa3_ua  = i_pa3 * 1e6
let ib_buf_ua  = i_buf * 1e6
let ib_ea_ua   = i_ea * 1e6
let iq_bias_ua = iq_bias * 1e6
echo "ib_vga_ua = $&ib_vga_ua"
echo "ib_pa3_ua = $&ib_pa3_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_ea_ua = $&ib_ea_ua"
echo "iq_bias_ua = $&iq_bias_ua"

* A self-biased core can also solve at zero current, so the op is checked
* against half the nominal output currents.
let dead = 0
foreach name vga pa1 pa2 pa3
  if i_$name < 25e-6
    let dead = 1
  end
end
foreach name buf ctl osv osc det ea
  if i_$name < 12.5e-6
    let dead = 1
  end
end
if dead
  echo "# live op not reached"
end

* ---- Enable toggled at steady supply -----------------------------------------
tran 0.5n 7u 0 0.5n
foreach name vga pa1 pa2 pa3 buf ctl osv osc det ea
  let i_$name = i(vm$name)
end
wrdata startup.dat vdd en i_vga i_pa1 i_pa2 i_pa3 i_buf i_ctl i_osv i_osc i_det i_ea
meas tran iq_off_a avg i(vmdd) from=5.8u to=5.99u
let iq_off_ua = iq_off_a * 1e6
echo "iq_off_ua = $&iq_off_ua"

* ---- Supply ramp with en tied to vdd -----------------------------------------
alter vtie dc=1
tran 0.5n 2u 0 0.5n
foreach name vga pa1 pa2 pa3 buf ctl osv osc det ea
  let i_$name = i(vm$name)
end
wrdata startup_ramp.dat vdd en i_vga i_pa1 i_pa2 i_pa3 i_buf i_ctl i_osv i_osc i_det i_ea
.endc

.end
