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
* can open it. Each op-amp takes VCM through a copy that can carry an
* injection, and its sense node VSENSE takes a current.
EVCMA vcmxa 0 vcm 0 1
VCMA  vcma vcmxa dc 0 ac 0
EVCMB vcmxb 0 vcm 0 1
VCMB  vcmb vcmxb dc 0 ac 0
IVSA  0 xoa.vsense dc 0 ac 0
IVSB  0 xob.vsense dc 0 ac 0

* ---------------------------------------------------------------- biquad A
XNA inp inn xap xan oap oan vgap vgan 0 d5 d4 d3 d2 d1 d0 rct_net_a
XOA vdda 0 vgap vgan yap yan vcma vbn d5 d4 d3 d2 d1 d0 rct_opamp
CWOAP oap 0 40f
CWOAN oan 0 40f

* output broken between the op-amp (y) and its network (x)
VJAP oap yap dc 0 ac 0
VJAN oan yan dc 0 ac 0
IJAP 0 oap dc 0 ac 0
IJAN 0 oan dc 0 ac 0

* ---------------------------------------------------------------- biquad B
XNB oap oan xbp xbn outp outn vgbp vgbn 0 d5 d4 d3 d2 d1 d0 rct_net_b
XOB vdda 0 vgbp vgbn ybp ybn vcmb vbn d5 d4 d3 d2 d1 d0 rct_opamp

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

* A failed Newton, gmin and source stepping must stop the run, so ngspice's
* transient operating point is switched off.
optran 1 1 1 0 0 0

* ---------------------------------------------------------------- worst figures
set ugf_a = 1e12
set ugf_b = 1e12
set pm_a = 1e3
set pm_b = 1e3
set pm_cm_a = 1e3
set pm_cm_b = 1e3
set n_dm_a = 0
set n_dm_b = 0
set n_cm_a = 0
set n_cm_b = 0
set runs = 0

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
        set sign = -1
      else
        set phase = 0
        set sign = 1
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
      set vplot = $curplot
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
      set iplot = $curplot
      alter ijap acmag = 0
      alter ijan acmag = 0
      alter ijbp acmag = 0
      alter ijbn acmag = 0

      * T = (Tv Ti - 1) / (Tv + Ti + 2)
      if $stage = 1
        let vx  = {$vplot}.v(oap) + $sign * {$vplot}.v(oan)
        let vy  = {$vplot}.v(yap) + $sign * {$vplot}.v(yan)
        let vin = {$vplot}.v(vgap) - {$vplot}.v(vgan)
        let iy  = i(vjap) + $sign * i(vjan)
      else
        let vx  = {$vplot}.v(outp) + $sign * {$vplot}.v(outn)
        let vy  = {$vplot}.v(ybp) + $sign * {$vplot}.v(ybn)
        let vin = {$vplot}.v(vgbp) - {$vplot}.v(vgbn)
        let iy  = i(vjbp) + $sign * i(vjbn)
      end
      let tv = -vy / vx
      let ti = iy / (1 - iy)
      let tloop = (tv * ti - 1) / (tv + ti + 2)

      if $mode = 0
        let tmag = abs(tloop)
        let tph = cph(tloop) * 180 / pi
        let tph = tph - 360 * floor((tph[0] + 180) / 360)
        let last = length(tmag) - 1
        let crosses = (tmag[0] gt 1) & (tmag[last] lt 1) & (abs(tph[0]) lt 90)

        * A failed measure keeps its old value, so every one starts below zero.
        let fu = -1
        let phu = -1e3
        if crosses
          meas ac fu when tmag=1 fall=last
          meas ac phu find tph when tmag=1 fall=last
        end
        let pm = 180 + phu

        let amag = abs(vy / vin)
        let fa = -1
        if amag[0] gt 1
          meas ac fa when amag=1 fall=last
        end
        let fa_mhz = fa / 1e6
        echo "word $word op-amp $stage differential: op-amp unity gain $&fa_mhz MHz, loop unity gain $&fu Hz, margin $&pm deg"

        let valid = crosses & (fu gt 0) & (phu gt -360) & (phu lt 360) & (fa gt 0)
        if valid
          let n = $runs + 2
          set runs = "$&n"
          if $stage = 1
            let n = $n_dm_a + 1
            set n_dm_a = "$&n"
            if fa_mhz lt $ugf_a
              set ugf_a = "$&fa_mhz"
            end
            if pm lt $pm_a
              set pm_a = "$&pm"
            end
          else
            let n = $n_dm_b + 1
            set n_dm_b = "$&n"
            if fa_mhz lt $ugf_b
              set ugf_b = "$&fa_mhz"
            end
            if pm lt $pm_b
              set pm_b = "$&pm"
            end
          end
        end
        destroy $iplot
      else
        let tport = tloop
        set cmplot = $iplot
      end
      destroy $vplot
    end

    * ------------------------------------------------------------ CMFB loop
    * The CMFB loop closes inside the op-amp. Its return ratio at the gate of
    * the sense pair comes from two runs. The run on the VCM copy gives the
    * path B = VSENSE / VLD, and a current into VSENSE gives the pair's own
    * gain A = VLD / VSENSE, so Tg = -A B.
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

    if $stage = 1
      let path = {$rplot}.v(xoa.vsense) / {$rplot}.v(xoa.vld)
      let pair = v(xoa.vld) / v(xoa.vsense)
    else
      let path = {$rplot}.v(xob.vsense) / {$rplot}.v(xob.vld)
      let pair = v(xob.vld) / v(xob.vsense)
    end
    let tgate = -pair * path

    * ------------------------------------------------------------ common mode
    * The output common mode also returns through the network, the input
    * pair and its tail, a positive loop that the CMFB must outweigh. Tg
    * holds it closed and the common-mode output break (Tp) holds the CMFB
    * closed. With x = Tg (1 + Tp) / (1 - Tg Tp), the whole common-mode loop
    * is T = x (1 + Tp) + Tp, taken at a node that both loops pass through.
    let tport = {$cmplot}.tport
    let cmfb = tgate * (1 + tport) / (1 - tgate * tport)
    let tloop = cmfb * (1 + tport) + tport
    let tmag = abs(tloop)
    let tph = cph(tloop) * 180 / pi
    let tph = tph - 360 * floor((tph[0] + 180) / 360)
    let last = length(tmag) - 1
    let crosses = (tmag[0] gt 1) & (tmag[last] lt 1) & (abs(tph[0]) lt 90)
    let fu = -1
    let phu = -1e3
    if crosses
      meas ac fu when tmag=1 fall=last
      meas ac phu find tph when tmag=1 fall=last
    end
    let pm = 180 + phu
    let tpeak = vecmax(abs(tport))
    echo "word $word op-amp $stage common mode: network loop peak $&tpeak, loop unity gain $&fu Hz, margin $&pm deg"

    let valid = crosses & (fu gt 0) & (phu gt -360) & (phu lt 360)
    if valid
      let n = $runs + 4
      set runs = "$&n"
      if $stage = 1
        let n = $n_cm_a + 1
        set n_cm_a = "$&n"
        if pm lt $pm_cm_a
          set pm_cm_a = "$&pm"
        end
      else
        let n = $n_cm_b + 1
        set n_cm_b = "$&n"
        if pm lt $pm_cm_b
          set pm_cm_b = "$&pm"
        end
      end
    end
    destroy $cmplot
    destroy $rplot
    destroy $splot
  end
end

* ---------------------------------------------------------------- figures
* Each figure is the worst over words 0 and 63 and is printed only when
* every run that it rests on was checked.
echo "loop: $runs of 24 runs checked"
if $n_dm_a = 2
  echo "ugf_a_mhz = $ugf_a"
  echo "pm_a_deg = $pm_a"
end
if $n_dm_b = 2
  echo "ugf_b_mhz = $ugf_b"
  echo "pm_b_deg = $pm_b"
end
if $n_cm_a = 2
  echo "pm_cm_a_deg = $pm_cm_a"
end
if $n_cm_b = 2
  echo "pm_cm_b_deg = $pm_cm_b"
end
.endc
.end
