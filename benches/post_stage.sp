Minga post amplifier stage into the output buffer
* ------------------------------------------------------------------------------
* post_stage.sp  Gain and bandwidth of PA3 with the output buffer on it
* ------------------------------------------------------------------------------

.param vdd = 1.8
.include ../cells/minga_outbuf.spice

* ---- Supply and bias ---------------------------------------------------------
Vdd    vdd    0      {vdd}
Ipa    vdd    ib_pa  50u
Ibuf   vdd    ib_buf 50u

* ---- Source, PA2's 480 ohm loads at its 0.36 V drop --------------------------
Vsp    sp     0      dc {vdd - 0.36}  ac 0.5
Vsn    sn     0      dc {vdd - 0.36}  ac 0.5 180
Rsp    sp     inp    480
Rsn    sn     inn    480

* ---- Device and the output buffer as its load --------------------------------
Xdut   inp inn a4p a4n ib_pa vdd 0                        minga_post
Xbuf   a4p a4n outp outn ib_buf vdd 0                     minga_outbuf
Rterm  outp   outn   100
Clp    outp   0      100f
Cln    outn   0      100f

.control

* ---- Operating point ---------------------------------------------------------
op
let vcm = (v(a4p) + v(a4n))/2
echo "# output common mode $&vcm V"

* ---- Gain and bandwidth, input pins to output pins ---------------------------
ac dec 100 1meg 50g
let gdb = db((v(a4p) - v(a4n))/(v(inp) - v(inn)))
meas ac gain_db find gdb at=10meg
let target = gain_db - 3
meas ac f3db_hz when gdb=target fall=1 from=10meg
let bw_ghz = f3db_hz/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc

.end
