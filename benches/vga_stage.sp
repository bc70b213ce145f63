Minga VGA at maximum gain into PA1
* ------------------------------------------------------------------------------
* vga_stage.sp  Gain and bandwidth of the VGA with PA1 on its outputs
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../cells/minga_post.spice

* ---- Supply and bias ---------------------------------------------------------
Vdd    vdd    0      {vdd}
Ivga   vdd    ib_vga 50u
Ipa    vdd    ib_pa  50u

* ---- Gain control at maximum gain --------------------------------------------
* minga_ctrl holds vc1 about 40 mV and vc2 about 0.47 V under vdd at the top
* clamp (ac_maxgain operating points at tt, ss_hot and ff_cold).
Vc1    vc1    0      {vdd - 0.04}
Vc2    vc2    0      {vdd - 0.47}

* ---- Source, 100 ohm differential at 1.0 V common mode -----------------------
Vsp    sp     0      dc 1.0  ac 0.5
Vsn    sn     0      dc 1.0  ac 0.5 180
Rsp    sp     inp    50
Rsn    sn     inn    50

* ---- Device and PA1 as its load ----------------------------------------------
Xdut   inp inn a1p a1n vc1 vc2 xp xn ib_vga vdd 0         minga_vga
Xpa1   a1p a1n a2p a2n ib_pa vdd 0                        minga_post

.control

* ---- Operating point ---------------------------------------------------------
op
let vcm = (v(a1p) + v(a1n))/2
let vtail = v(xdut.tail)
echo "# output common mode $&vcm V, tail $&vtail V"

* ---- Gain and bandwidth, input pins to output pins ---------------------------
ac dec 100 1meg 50g
let gdb = db((v(a1p) - v(a1n))/(v(inp) - v(inn)))
meas ac gain_db find gdb at=10meg
let target = gain_db - 3
meas ac f3db_hz when gdb=target fall=1 from=10meg
let bw_ghz = f3db_hz/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc

.end
