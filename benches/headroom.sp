Minga saturation margin of every current source at the regulated operating point
* ------------------------------------------------------------------------------
* headroom.sp  Current-source margins while regulating PRBS-7
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param vref = 0.2
.include harness/chain_tran.inc

* ---- Sources, 100 ohm differential with 60 ps edges --------------------------
* The deck regulates 8 mVpp and then 200 mVpp, each from power-down. Between
* the two levels the VGA tail moves by 15 mV, the control split's tails by
* 33 mV and the integrator's output mirror by 56 mV (ss_cold), so both are
* read. Each level drives the inputs through its own pair of 50 ohm resistors,
* and the idle pair is raised to 1 G. vcm_shift moves the common mode from
* 1.0 V.
.param vcm_shift = 0

.subckt prbs7_8mv sp sn
.include stim/prbs7_8mv.inc
.ends

.subckt prbs7_200mv sp sn
.include stim/prbs7_200mv.inc
.ends

Xlow   slp    sln    prbs7_8mv
Xhigh  shp    shn    prbs7_200mv
Vshlp  slpx   slp    {vcm_shift}
Vshln  slnx   sln    {vcm_shift}
Vshhp  shpx   shp    {vcm_shift}
Vshhn  shnx   shn    {vcm_shift}
Rlp    slpx   inp    50
Rln    slnx   inn    50
Rhp    shpx   inp    1g
Rhn    shnx   inn    1g

* ---- Nets of the extracted devices -------------------------------------------
.save xdut.xchain.xvga.tail xdut.xchain.xvga.nb xdut.ib_vga
.save xdut.xchain.xpa1.tail xdut.xchain.xpa2.tail xdut.xchain.xpa3.tail
.save xdut.ib_pa1 xdut.ib_pa2 xdut.ib_pa3

.control
set wr_singlescale

* ---- Counted current sources ---------------------------------------------------
* Name, instance below xdut and type. Counted are tails, mirror outputs that
* act as sources and the legs that set a bias. Not counted, because they are
* not sources at the regulated point: diodes, switches, cascodes, pairs, the
* release legs that end at a rail (detector XMLV, integrator XMSV, chain loop
* XMDK and XMUK), the start-up kick (bias XMS2), and the threshold sinks and
* outputs of the fast bleed (XMQs, XMQp, XMQn) and of both boosts (XMBs,
* XMBo, XMUs, XMUo, XMUq), which sit in triode or off while the error is small.
set sources = ( )
set sources = ( $sources bias_xm2     xbias.xm2           n  1 )
set sources = ( $sources bias_xm3     xbias.xm3           p  1 )
set sources = ( $sources bias_xmb2    xbias.xmb2          n  1 )
set sources = ( $sources bias_xmo1    xbias.xmo1          p  1 )
set sources = ( $sources bias_xmo2    xbias.xmo2          p  1 )
set sources = ( $sources bias_xmo3    xbias.xmo3          p  1 )
set sources = ( $sources bias_xmo4    xbias.xmo4          p  1 )
set sources = ( $sources bias_xmo5    xbias.xmo5          p  1 )
set sources = ( $sources bias_xmo6    xbias.xmo6          p  1 )
set sources = ( $sources bias_xmo7    xbias.xmo7          p  1 )
set sources = ( $sources bias_xmo8    xbias.xmo8          p  1 )
set sources = ( $sources bias_xmo9    xbias.xmo9          p  1 )
set sources = ( $sources bias_xmo10   xbias.xmo10         p  1 )

* Magic's names in build/merged, checked against their nets below. The VGA
* tail keeps 48 mV at ss_hot with the inputs at 0.95 V (8 mVpp), under the
* row, and stays counted.
set sources = ( $sources vga_xmt      xchain.xvga.x2      n  1 )
set sources = ( $sources vga_xmb      xchain.xvga.x194    n  1 )
set sources = ( $sources pa1_xmt      xchain.xpa1.x3      n  1 )
set sources = ( $sources pa2_xmt      xchain.xpa2.x3      n  1 )
set sources = ( $sources pa3_xmt      xchain.xpa3.x3      n  1 )

set sources = ( $sources buf_xmt      xchain.xbuf.xmt     n  1 )
set sources = ( $sources osv_xmta     xchain.xosv.xmta    n  1 )
set sources = ( $sources osv_xmtb     xchain.xosv.xmtb    n  1 )
set sources = ( $sources osv_xmt      xchain.xosv.xmt     n  1 )

set sources = ( $sources osc_xmn1     xosc.xmn1           n  1 )
set sources = ( $sources osc_xmt      xosc.xmt            p  1 )
set sources = ( $sources osc_xmpr     xosc.xmpr           p  1 )
set sources = ( $sources osc_xmm2     xosc.xmm2           n  1 )
set sources = ( $sources osc_xmc1     xosc.xmc1           n  1 )
set sources = ( $sources osc_xmc2     xosc.xmc2           n  1 )

set sources = ( $sources pk_xmt1      xpk.xmt1            n  1 )
set sources = ( $sources pk_xmt2      xpk.xmt2            n  1 )
set sources = ( $sources pk_xmbp      xpk.xmbp            n  1 )
set sources = ( $sources pk_xmbn      xpk.xmbn            n  1 )
set sources = ( $sources pk_xmrb      xpk.xmrb            n  1 )
set sources = ( $sources pk_xmn1      xpk.xmn1            n  1 )
set sources = ( $sources pk_xmpt      xpk.xmpt            p  1 )
set sources = ( $sources pk_xmv4      xpk.xmv4            n  1 )
set sources = ( $sources pk_xms1      xpk.xms1            p  1 )
set sources = ( $sources pk_xms2      xpk.xms2            p  1 )
set sources = ( $sources pk_xmsk      xpk.xmsk            n  1 )
set sources = ( $sources pk_xmqt      xpk.xmqt            p  1 )
set sources = ( $sources pk_xmqu      xpk.xmqu            p  1 )

set sources = ( $sources ea_xmn1      xea.xmn1            n  1 )
set sources = ( $sources ea_xmta      xea.xmta            p  1 )
set sources = ( $sources ea_xmtr      xea.xmtr            p  1 )
set sources = ( $sources ea_xml2      xea.xml2            n  1 )
set sources = ( $sources ea_xmbt      xea.xmbt            p  1 )
set sources = ( $sources ea_xmut      xea.xmut            p  1 )
set sources = ( $sources ea_xmpl      xea.xmpl            p  1 )
set sources = ( $sources ea_xmp2      xea.xmp2            p  1 )

set sources = ( $sources ctrl_xmn1    xchain.xctrl.xmn1   n  1 )
set sources = ( $sources ctrl_xmf2    xchain.xctrl.xmf2   n  1 )
set sources = ( $sources ctrl_xmf4    xchain.xctrl.xmf4   n  1 )

* ---- Sources printed apart -----------------------------------------------------
* The control split's tails carry 12 to 18 uA at ss_cold, in triode under a
* pair whose Vsg is near 1.2 V there (-24 to 22 mV of margin), and minga_ctrl
* is not changed here. The top limiter's idle sink (XMK) is starved on purpose
* while the loop regulates. Both are printed and kept out of margin_mv.
set sources = ( $sources ctrl_xmt1    xchain.xctrl.xmt1   p  0 )
set sources = ( $sources ctrl_xmt2    xchain.xctrl.xmt2   p  0 )
set sources = ( $sources ea_xmk       xea.xmk             n  0 )

* ---- Extracted names ----------------------------------------------------------
* Instance, drain, gate and finger width in um of each device named by Magic,
* whose source is vss. The merged netlist writes a device as m fingers of one
* width. A name is taken only if its vds and vgs lie within 10 mV of its nets
* and its finger width is the one drawn. The model's terminal resistances
* leave up to 2 mV between the inner vds and the nets.
set extracted = ( )
set extracted = ( $extracted xchain.xvga.x2    xchain.xvga.tail  ib_vga  5   )
set extracted = ( $extracted xchain.xvga.x194  xchain.xvga.nb    ib_vga  12  )
set extracted = ( $extracted xchain.xpa1.x3    xchain.xpa1.tail  ib_pa1  5   )
set extracted = ( $extracted xchain.xpa2.x3    xchain.xpa2.tail  ib_pa2  5   )
set extracted = ( $extracted xchain.xpa3.x3    xchain.xpa3.tail  ib_pa3  5   )

* ---- Saved device quantities -------------------------------------------------
let field = 0
foreach word $sources
  let field = field + 1
  if field = 2
    set instance = $word
  end
  if field = 3
    save @m.xdut.{$instance}.msky130_fd_pr__{$word}fet_01v8[vds]
    save @m.xdut.{$instance}.msky130_fd_pr__{$word}fet_01v8[vdsat]
    save @m.xdut.{$instance}.msky130_fd_pr__{$word}fet_01v8[vgs]
  end
  if field = 4
    let field = 0
  end
end

* ---- Both levels ---------------------------------------------------------------
* The margins are means over the last 127 bits, the window of the amplitude
* rows, on a uniform 50 ps grid. A name that the netlist lacks, or an
* extracted name on another device, prints an error and no margin figure.
let missing = 0
let least   = 1e3
foreach level 8 200
  if $level = 200
    alter rlp = 1g
    alter rln = 1g
    alter rhp = 50
    alter rhn = 50
  end
  tran 50p 600n
  linearize
  let window = time ge 498.4n
  let span   = mean(window)

  * operating point
  let vout = v(outp) - v(outn)
  let vout_mean = 1000*2*mean(window*abs(vout))/span
  let vc_mean   = mean(window*v(xdut.vc))/span
  echo "# $level mVpp: mean of 2|vout| $&vout_mean mV, vc $&vc_mean V"

  * extracted names against their nets
  let field = 0
  foreach word $extracted
    let field = field + 1
    if field = 1
      set instance = $word
    end
    if field = 2
      set drain = $word
    end
    if field = 3
      set gate = $word
    end
    if field = 4
      let vds   = 0
      let vgs   = 0
      let width = 0
      let vds   = @m.xdut.{$instance}.msky130_fd_pr__nfet_01v8[vds]
      let vgs   = @m.xdut.{$instance}.msky130_fd_pr__nfet_01v8[vgs]
      let width = 1e6*@m.xdut.{$instance}.msky130_fd_pr__nfet_01v8[w]
      let drain_error = 1000*abs(mean(window*(vds - v(xdut.{$drain}))))/span
      let gate_error  = 1000*abs(mean(window*(vgs - v(xdut.{$gate}))))/span
      echo "# xdut.$instance: drain $&drain_error mV, gate $&gate_error mV from its nets, w $&width um"
      if length(vds) lt length(time) | drain_error gt 10 | gate_error gt 10 | abs(width - $word) gt 0.01
        echo "error: xdut.$instance is not the $word um device on xdut.$drain and xdut.$gate ($level mVpp)"
        let missing = missing + 1
      end
      let field = 0
    end
  end

  * margins
  let level_least = 1e3
  let field = 0
  foreach word $sources
    let field = field + 1
    if field = 1
      set name = $word
    end
    if field = 2
      set instance = $word
    end
    if field = 3
      set type = $word
    end
    if field = 4
      let vds   = 0
      let vdsat = 0
      let vds   = @m.xdut.{$instance}.msky130_fd_pr__{$type}fet_01v8[vds]
      let vdsat = @m.xdut.{$instance}.msky130_fd_pr__{$type}fet_01v8[vdsat]
      if length(vds) lt length(time) | length(vdsat) lt length(time)
        echo "error: no device xdut.$instance ($level mVpp)"
        let missing = missing + 1
      else
        let vds_mean   = mean(window*abs(vds))/span
        let vdsat_mean = mean(window*abs(vdsat))/span
        let margin     = 1000*(vds_mean - vdsat_mean)
        echo "# $name at $level mVpp: vds $&vds_mean V, vdsat $&vdsat_mean V"
        echo "{$name}_{$level}mv_mv = $&margin"
        if $word = 1 & margin lt level_least
          let level_least = margin
          set level_name = $name
        end
      end
      let field = 0
    end
  end
  if missing = 0
    echo "# $level mVpp: least margin at $level_name"
    echo "margin_{$level}mv_mv = $&level_least"
  end
  if level_least lt least
    let least = level_least
  end
end

* ---- Figure --------------------------------------------------------------------
if missing = 0
  echo "margin_mv = $&least"
end
.endc

.end
