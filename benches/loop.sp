loop gain of the filter op-amps
* ----------------------------------------------------------------------------
* loop.sp  op-amp loop gain in each biquad
* ----------------------------------------------------------------------------

.include $ROOT/spice/rct_filter.spice

* ---------------------------------------------------------------- supply and bias
VDDA vdda 0 dc {vdd}
XBIAS vdda 0 vbn vcm ibt rct_bias
RIBT vdda ibt 100k

* ---------------------------------------------------------------- code drivers
* ECODE gain is 0 for word 0 and 1 for word 63.
ECODE word 0 vdda 0 0
XD5 d5 word vdda 0 sg13g2_buf_1
XD4 d4 word vdda 0 sg13g2_buf_1
XD3 d3 word vdda 0 sg13g2_buf_1
XD2 d2 word vdda 0 sg13g2_buf_1
XD1 d1 word vdda 0 sg13g2_buf_1
XD0 d0 word vdda 0 sg13g2_buf_1
XDN5 dn5 word vdda 0 sg13g2_inv_1
XDN4 dn4 word vdda 0 sg13g2_inv_1
XDN3 dn3 word vdda 0 sg13g2_inv_1
XDN2 dn2 word vdda 0 sg13g2_inv_1
XDN1 dn1 word vdda 0 sg13g2_inv_1
XDN0 dn0 word vdda 0 sg13g2_inv_1

* ---------------------------------------------------------------- source and load
* The source common mode copies VCM, as a driver with its own CMFB would,
* because VCM must carry no DC load.
ESRC src 0 vcm 0 1
RSRCP src inp 100
RSRCN src inn 100

CLOADP outp 0 1p
CLOADN outn 0 1p
RLOAD  outp outn 100k

* ---------------------------------------------------------------- CMFB injections
* The common-mode loop closes inside each op-amp, so no break at its output
* can open it. Each op-amp takes VCM from the bias cell through a series
* source that can carry an injection, and its sense node VSENSE takes a
* current.
VCMA  vcma vcm dc 0 ac 0
VCMB  vcmb vcm dc 0 ac 0
IVSA  0 xoa.vsense dc 0 ac 0
IVSB  0 xob.vsense dc 0 ac 0

* ---------------------------------------------------------------- biquad A
XNA inp inn xap xan oap oan vgap vgan vdda 0 d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_net_a
XOA vdda 0 vgap vgan yap yan vcma vbn d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_opamp
CWOAP oap 0 40f
CWOAN oan 0 40f

* output broken between the op-amp (y) and its network (x)
VJAP oap yap dc 0 ac 0
VJAN oan yan dc 0 ac 0
IJAP 0 oap dc 0 ac 0
IJAN 0 oan dc 0 ac 0

* ---------------------------------------------------------------- biquad B
XNB oap oan xbp xbn outp outn vgbp vgbn vdda 0 d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_net_b
XOB vdda 0 vgbp vgbn ybp ybn vcmb vbn d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_opamp

VJBP outp ybp dc 0 ac 0
VJBN outn ybn dc 0 ac 0
IJBP 0 outp dc 0 ac 0
IJBN 0 outn dc 0 ac 0

* ---------------------------------------------------------------- DC start
* At slow_cold plain Newton fails from zero, and gmin and source stepping
* fail too, so the main nodes start at mid-rail. The 10 Gohm shunt on every
* node keeps the rppd units' inner nodes from a singular matrix; with 1 Tohm
* the first point still failed at ff, 1.08 V and 85 C.
.option itl1=500 rshunt=1e10
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(src)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xap)={vdd/2} v(xan)={vdd/2} v(vgap)={vdd/2} v(vgan)={vdd/2}
.nodeset v(oap)={vdd/2} v(oan)={vdd/2} v(xbp)={vdd/2} v(xbn)={vdd/2}
.nodeset v(vgbp)={vdd/2} v(vgbn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xoa.s1p)={vdd/2} v(xoa.s1n)={vdd/2} v(xoa.vsense)={vdd/2} v(xoa.ntail)=0.2
.nodeset v(xob.s1p)={vdd/2} v(xob.s1n)={vdd/2} v(xob.vsense)={vdd/2} v(xob.ntail)=0.2

.save v(oap) v(oan) v(yap) v(yan) v(vgap) v(vgan) i(vjap) i(vjan)
.save v(outp) v(outn) v(ybp) v(ybn) v(vgbp) v(vgbn) i(vjbp) i(vjbn)
.save v(xoa.vsense) v(xoa.vld) v(xob.vsense) v(xob.vld)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Seventeen digits carry every double unchanged into the post script.
set numdgt=16

* A failed Newton, gmin and source stepping must stop the run, so ngspice's
* transient operating point is switched off.
optran 1 1 1 0 0 0

foreach word 0 63
  if $word = 63
    alter ecode gain = 1
  else
    alter ecode gain = 0
  end

  * stage 1 is op-amp A and stage 2 op-amp B
  foreach stage 1 2

    * ------------------------------------------------------------ output break
    * mode 0 is differential and mode 1 common
    foreach mode 0 1
      if $mode = 0
        set phase = 180
      else
        set phase = 0
      end

      * voltage injection
      if $stage = 1
        alter vjap acmag = 0.5
        alter vjan acmag = 0.5
        alter vjan acphase = $phase
      else
        alter vjbp acmag = 0.5
        alter vjbn acmag = 0.5
        alter vjbn acphase = $phase
      end
      ac dec 40 10k 2g
      if $mode = 0
        set dmv = $curplot
      else
        set cmv = $curplot
      end
      alter vjap acmag = 0
      alter vjan acmag = 0
      alter vjbp acmag = 0
      alter vjbn acmag = 0

      * current injection
      if $stage = 1
        alter ijap acmag = 0.5
        alter ijan acmag = 0.5
        alter ijan acphase = $phase
      else
        alter ijbp acmag = 0.5
        alter ijbn acmag = 0.5
        alter ijbn acphase = $phase
      end
      ac dec 40 10k 2g
      if $mode = 0
        set dmi = $curplot
      else
        set cmi = $curplot
      end
      alter ijap acmag = 0
      alter ijan acmag = 0
      alter ijbp acmag = 0
      alter ijbn acmag = 0
    end

    * ------------------------------------------------------------ CMFB loop
    * The CMFB loop closes inside the op-amp. Its return ratio at the gate of
    * the sense pair comes from two runs, one on the series source in VCM and
    * one with a current into VSENSE. loop_post.py combines it with the
    * common-mode output break.
    if $stage = 1
      alter vcma acmag = 1
    else
      alter vcmb acmag = 1
    end
    ac dec 40 10k 2g
    set rplot = $curplot
    alter vcma acmag = 0
    alter vcmb acmag = 0

    if $stage = 1
      alter ivsa acmag = 1u
    else
      alter ivsb acmag = 1u
    end
    ac dec 40 10k 2g
    set splot = $curplot
    alter ivsa acmag = 0
    alter ivsb acmag = 0

    * ------------------------------------------------------------ data
    * One file for each op-amp and word (loop_a_0.txt to loop_b_63.txt).
    * The prefix names the run: dmv, dmi, cmv and cmi for the two injections
    * in each mode, vcm for the VCM series source and sense for VSENSE.
    if $stage = 1
      set amp = a
      let dmv_xp = {$dmv}.v(oap)
      let dmv_xn = {$dmv}.v(oan)
      let dmv_yp = {$dmv}.v(yap)
      let dmv_yn = {$dmv}.v(yan)
      let dmv_gp = {$dmv}.v(vgap)
      let dmv_gn = {$dmv}.v(vgan)
      let dmi_jp = {$dmi}.vjap#branch
      let dmi_jn = {$dmi}.vjan#branch
      let cmv_xp = {$cmv}.v(oap)
      let cmv_xn = {$cmv}.v(oan)
      let cmv_yp = {$cmv}.v(yap)
      let cmv_yn = {$cmv}.v(yan)
      let cmi_jp = {$cmi}.vjap#branch
      let cmi_jn = {$cmi}.vjan#branch
      let vcm_vsense = {$rplot}.v(xoa.vsense)
      let vcm_vld = {$rplot}.v(xoa.vld)
      let sense_vsense = v(xoa.vsense)
      let sense_vld = v(xoa.vld)
    else
      set amp = b
      let dmv_xp = {$dmv}.v(outp)
      let dmv_xn = {$dmv}.v(outn)
      let dmv_yp = {$dmv}.v(ybp)
      let dmv_yn = {$dmv}.v(ybn)
      let dmv_gp = {$dmv}.v(vgbp)
      let dmv_gn = {$dmv}.v(vgbn)
      let dmi_jp = {$dmi}.vjbp#branch
      let dmi_jn = {$dmi}.vjbn#branch
      let cmv_xp = {$cmv}.v(outp)
      let cmv_xn = {$cmv}.v(outn)
      let cmv_yp = {$cmv}.v(ybp)
      let cmv_yn = {$cmv}.v(ybn)
      let cmi_jp = {$cmi}.vjbp#branch
      let cmi_jn = {$cmi}.vjbn#branch
      let vcm_vsense = {$rplot}.v(xob.vsense)
      let vcm_vld = {$rplot}.v(xob.vld)
      let sense_vsense = v(xob.vsense)
      let sense_vld = v(xob.vld)
    end
    wrdata loop_{$amp}_{$word}.txt dmv_xp dmv_xn dmv_yp dmv_yn dmv_gp dmv_gn dmi_jp dmi_jn
+     cmv_xp cmv_xn cmv_yp cmv_yn cmi_jp cmi_jn vcm_vsense vcm_vld sense_vsense sense_vld
    destroy $dmv $dmi $cmv $cmi $rplot $splot
  end
end
.endc
.end
