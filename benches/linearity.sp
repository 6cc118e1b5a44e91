rctune linearity: two-tone IM3 and THD of the slave at its own word
* ----------------------------------------------------------------------------
* linearity.sp  slave intermodulation and distortion
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/rct_filter.spice

* ---------------------------------------------------------------- settings
* cm_offset moves the driver's common mode away from VCM for the window runs.
.param cm_offset = 0

* ---------------------------------------------------------------- supply and bias
* IBT feeds the master, which takes its current from VDDT. It is loaded here
* from a source of its own, so that VDDA carries the bias and the slave only.
vdda vdda 0 dc {vdd}
vibt vibt 0 dc {vdd}
vss  vss  0 0
xbias vdda vss vbn vcm ibt rct_bias
xribt ibt vibt 0 rppd w=1e-6 l=400e-6 b=0 m=1

* ---------------------------------------------------------------- word drivers
* The logic levels are set by alter during the search for the word.
vl5 l5 0 dc {vdd}
vl4 l4 0 dc 0
vl3 l3 0 dc 0
vl2 l2 0 dc 0
vl1 l1 0 dc 0
vl0 l0 0 dc 0
xdrv5 d5 l5 vdda vss sg13g2_buf_4
xdrv4 d4 l4 vdda vss sg13g2_buf_4
xdrv3 d3 l3 vdda vss sg13g2_buf_4
xdrv2 d2 l2 vdda vss sg13g2_buf_4
xdrv1 d1 l1 vdda vss sg13g2_buf_4
xdrv0 d0 l0 vdda vss sg13g2_buf_4
xdrvn5 dn5 l5 vdda vss sg13g2_inv_4
xdrvn4 dn4 l4 vdda vss sg13g2_inv_4
xdrvn3 dn3 l3 vdda vss sg13g2_inv_4
xdrvn2 dn2 l2 vdda vss sg13g2_inv_4
xdrvn1 dn1 l1 vdda vss sg13g2_inv_4
xdrvn0 dn0 l0 vdda vss sg13g2_inv_4
cw_d5 d5 vss 50f
cw_d4 d4 vss 50f
cw_d3 d3 vss 50f
cw_d2 d2 vss 50f
cw_d1 d1 vss 50f
cw_d0 d0 vss 50f
cw_dn5 dn5 vss 50f
cw_dn4 dn4 vss 50f
cw_dn3 dn3 vss 50f
cw_dn2 dn2 vss 50f
cw_dn1 dn1 vss 50f
cw_dn0 dn0 vss 50f

* ---------------------------------------------------------------- input, 100 ohm per side
* The driving stage takes its common mode from VCM through its own CMFB and
* draws no current from it, as ecm does. Each side carries two tones in
* series, whose amplitudes are set by alter once the word is known.
ecm    cm_r  0     vcm 0 1
vcmoff cm_s  cm_r  dc {cm_offset}
vinp   inp_a cm_s  dc 0 ac 0.5  sin(0 0 0.8meg 0)
vinp2  inp_s inp_a dc 0         sin(0 0 0.9meg 0)
vinn   inn_a cm_s  dc 0 ac -0.5 sin(0 0 0.8meg 0)
vinn2  inn_s inn_a dc 0         sin(0 0 0.9meg 0)
xrinp  inp_s inp rppd_100
xrinn  inn_s inn rppd_100

* ---------------------------------------------------------------- slave
xfilter vdda vss inp inn outp outn vcm vbn d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_filter

* ---------------------------------------------------------------- output load
xcloadp outp 0 cap_cmim_1p
xcloadn outn 0 cap_cmim_1p
xrload  outp outn rppd_100k

* ---------------------------------------------------------------- bench passives, kit devices
.subckt rppd_100 a b
xr a b 0 rppd w=2.6u l=1u b=0 m=1
.ends
.subckt rppd_100k a b
xr1 a m 0 rppd w=0.5u l=95u b=0 m=1
xr2 m b 0 rppd w=0.5u l=95u b=0 m=1
.ends
.subckt cap_cmim_1p a b
xc a b cap_cmim w=25.6u l=25.6u m=1
.ends

* ---------------------------------------------------------------- solver
.option klu itl1=500 rshunt=1e12
* Biquad A's inner nodes and op-amp A's tail follow the driver's common mode
* by about four fifths.
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(inp)={vdd/2+cm_offset} v(inn)={vdd/2+cm_offset}
.nodeset v(xfilter.xap)={vdd/2+0.8*cm_offset} v(xfilter.xan)={vdd/2+0.8*cm_offset}
.nodeset v(xfilter.vgap)={vdd/2+0.8*cm_offset} v(xfilter.vgan)={vdd/2+0.8*cm_offset}
.nodeset v(xfilter.oap)={vdd/2} v(xfilter.oan)={vdd/2}
.nodeset v(xfilter.xbp)={vdd/2} v(xfilter.xbn)={vdd/2}
.nodeset v(xfilter.vgbp)={vdd/2} v(xfilter.vgbn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xfilter.xoa.s1p)={vdd/2} v(xfilter.xoa.s1n)={vdd/2}
.nodeset v(xfilter.xoa.vsense)={vdd/2} v(xfilter.xoa.ntail)={0.2+0.8*cm_offset}
.nodeset v(xfilter.xob.s1p)={vdd/2} v(xfilter.xob.s1n)={vdd/2}
.nodeset v(xfilter.xob.vsense)={vdd/2} v(xfilter.xob.ntail)=0.2

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A failed Newton, gmin and source stepping must stop the run, so ngspice's
* transient operating point is switched off.
optran 1 1 1 0 0 0

* ---------------------------------------------------------------- word search
* The edge falls as the word rises. The search starts from word 0, keeps
* the largest word whose edge is at or above 1.0 MHz, and then takes the
* next word if its edge lies nearer. A sweep with no edge counts as an edge
* below 1.0 MHz.
save v(outp) v(outn)
set code = 0
set edge_code = 0
set steps = ( 0 32 16 8 4 2 1 -1 -2 )
foreach bit $steps
  let word = $code + $bit
  if $bit = -1
    let word = $code + 1
  end
  if $bit = -2
    let word = $code
  end
  set word = "$&word"
  if $word > 63
    continue
  end

  * word levels
  let rest = $word
  let level5 = floor(rest / 32)
  let rest = rest - 32 * level5
  let level4 = floor(rest / 16)
  let rest = rest - 16 * level4
  let level3 = floor(rest / 8)
  let rest = rest - 8 * level3
  let level2 = floor(rest / 4)
  let rest = rest - 4 * level2
  let level1 = floor(rest / 2)
  let level0 = rest - 2 * level1
  let level5 = level5 * $&supply
  let level4 = level4 * $&supply
  let level3 = level3 * $&supply
  let level2 = level2 * $&supply
  let level1 = level1 * $&supply
  let level0 = level0 * $&supply
  alter vl5 dc = $&level5
  alter vl4 dc = $&level4
  alter vl3 dc = $&level3
  alter vl2 dc = $&level2
  alter vl1 dc = $&level1
  alter vl0 dc = $&level0

  ac dec 100 100k 5meg
  let hdb = db(v(outp) - v(outn))
  let edge = 0
  meas ac peak_db max hdb from=100k to=2meg
  let level_db = peak_db - 0.5
  meas ac edge when hdb=level_db fall=last
  echo "search: word $word edge $&edge Hz"

  if $bit = 0
    set edge_code = "$&edge"
  end
  if $bit > 0
    if edge >= 1e6
      set code = $word
      set edge_code = "$&edge"
    end
  end
  if $bit = -1
    * the next word against the kept one
    let above = $edge_code - 1e6
    let below = 1e6 - edge
    if below < above
      set code = $word
      set edge_code = "$&edge"
    end
  end
  if $bit = -2
    * gains at the kept word for the tone levels
    let hmag = mag(v(outp) - v(outn))
    let f_third = 1e6 / 3
    meas ac gain_lower find hmag at=0.8meg
    meas ac gain_upper find hmag at=0.9meg
    meas ac gain_third find hmag at=$&f_third
    set gain_lower = "$&gain_lower"
    set gain_upper = "$&gain_upper"
    set gain_third = "$&gain_third"
  end
  destroy all
end
let edge_mhz = $edge_code / 1e6
echo "word = $code"
echo "edge_mhz = $&edge_mhz"

* ---------------------------------------------------------------- tail headroom
* Drain-source voltage above saturation of each op-amp's tail at the kept
* word, the figure that the driver's common-mode window moves.
op
let tail_a_mv = (@n.xfilter.xoa.xmt.nsg13_lv_nmos[vds] - @n.xfilter.xoa.xmt.nsg13_lv_nmos[vdss]) * 1e3
let tail_b_mv = (@n.xfilter.xob.xmt.nsg13_lv_nmos[vds] - @n.xfilter.xob.xmt.nsg13_lv_nmos[vdss]) * 1e3
echo "tail_margin_a_mv = $&tail_a_mv"
echo "tail_margin_b_mv = $&tail_b_mv"
destroy all

* ---------------------------------------------------------------- two tones
* 0.25 V peak-to-peak differential of each tone at the output. The last
* 10 us, one period of both tones, is kept after 10 us of settling.
let amp_lower = 0.0625 / $gain_lower
let amp_upper = 0.0625 / $gain_upper
alter @vinp[sin] = [ 0 $&amp_lower 0.8meg 0 ]
alter @vinn[sin] = [ 0 -$&amp_lower 0.8meg 0 ]
alter @vinp2[sin] = [ 0 $&amp_upper 0.9meg 0 ]
alter @vinn2[sin] = [ 0 -$&amp_upper 0.9meg 0 ]
tran 5n 20u 10u 5n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata linearity_two_tone.txt out
destroy all

* ---------------------------------------------------------------- one tone
* 0.5 V peak-to-peak differential at 333 kHz, whose second and third
* harmonics lie in the passband. Three periods are kept after 6 us.
let amp_third = 0.125 / $gain_third
let f_third = 1e6 / 3
alter @vinp[sin] = [ 0 $&amp_third $&f_third 0 ]
alter @vinn[sin] = [ 0 -$&amp_third $&f_third 0 ]
alter @vinp2[sin] = [ 0 0 0.9meg 0 ]
alter @vinn2[sin] = [ 0 0 0.9meg 0 ]
tran 5n 15u 6u 5n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata linearity_one_tone.txt out
.endc
.end
