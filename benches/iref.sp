rctune iref: master reference loop gain and start-up from power-down
* ----------------------------------------------------------------------------
* iref.sp  master reference loop gain and start-up
* ----------------------------------------------------------------------------

.include $ROOT/spice/rct_master.spice

* ---------------------------------------------------------------- supplies
* The master has a supply of its own, so that its current can be read alone.
vdda  vdda  0  {vdd}
vddt  vddt  0  {vdd}
vddr  vddr  0  {vdd}
vdl   vdl   0  {vdd}

* ---------------------------------------------------------------- tail bias, one bias cell per copy
xbias   vdda 0 vbn  vcm  ibt  rct_bias
xbiasr  vdda 0 vbnr vcmr ibtr rct_bias

* ---------------------------------------------------------------- power-down and clock
* The operating point is taken with the master on (DC value of vpd). The
* transient starts powered down, and PD falls at 1 us with a 2 ns edge.
vpd   pd_s  0  dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd   pd_s  pd_in  100
xpd   pd    pd_in  vdl 0 sg13g2_buf_2
cwpd  pd    0  10f

* CLKD stays high, so the comparator decides once after PD falls and RSTI
* then holds VINT at zero, as between two charges. A floating VINT stalls the
* operating point at slow_cold.
xck   clkd  vdl    vdl 0 sg13g2_buf_2
cwck  clkd  0  20f

* ---------------------------------------------------------------- static controls, phase 1 at code 32
* Buffers with tied inputs, because the kit's tie cells stall the operating
* point at slow_cold.
xsw1  sw1   0    vdl 0 sg13g2_buf_2
xsw2  sw2   0    vdl 0 sg13g2_buf_2
xm5   m5    vdl  vdl 0 sg13g2_buf_2
xm4   m4    0    vdl 0 sg13g2_buf_2
xm3   m3    0    vdl 0 sg13g2_buf_2
xm2   m2    0    vdl 0 sg13g2_buf_2
xm1   m1    0    vdl 0 sg13g2_buf_2
xm0   m0    0    vdl 0 sg13g2_buf_2

* ---------------------------------------------------------------- master
xmaster vddt 0 ibt clkd pd sw1 sw2 m5 m4 m3 m2 m1 m0 cmp rct_master

* ---------------------------------------------------------------- copy with the loop broken at VR1
* Same cells and gates as rct_master. vbrk injects voltage and ibrk current
* between the reference leg (vr1c) and R1 with the OTA (vr1r). vi2 carries I2.
xen   en    pd      vddr 0 sg13g2_inv_1
xenb  enb   en      vddr 0 sg13g2_inv_1
xclk  clkc  clkd en vddr 0 sg13g2_and2_1
xsw1n sw1n  sw1     vddr 0 sg13g2_inv_1
xsw2n sw2n  sw2     vddr 0 sg13g2_inv_1
xbf   bf    sw1     vddr 0 sg13g2_buf_4
xbfn  bfn   sw1     vddr 0 sg13g2_inv_4
xa5   a5    m5      vddr 0 sg13g2_buf_4
xan5  an5   m5      vddr 0 sg13g2_inv_4
xa    aa    m0      vddr 0 sg13g2_buf_4
xan   aan   m0      vddr 0 sg13g2_inv_4
xbs   bbs   m0 sw1  vddr 0 sg13g2_nand2_1
xb    bb    bbs     vddr 0 sg13g2_inv_4
xbn   bbn   bbs     vddr 0 sg13g2_buf_4

vbrk  vr1m  vr1c  dc 0 ac 0
vsens vr1m  vr1r  dc 0
ibrk  0     vr1m  dc 0 ac 0
vi2   vcc   vcomp dc 0

xiref vddr 0 ibtr en enb vg vr1r vcomp vcas  rct_iref
xcore vddr 0 vg vcas vr1c vcc vint rsti sw1 sw1n
+     aa aa aa aa aa a5 aan aan aan aan aan an5
+     bb bb bb bb bb bb bbn bbn bbn bbn bbn bbn
+     bf bfn  rct_tunecore
xcomp vddr 0 vint vcomp clkc sw2 sw2n pd out rsti  rct_comp
xcmp  cmpr  out  vddr 0 sg13g2_buf_2


* ---------------------------------------------------------------- DC start
* At slow_cold Newton, gmin and source stepping fail from zero, with singular
* matrices inside the R1 units, so the reference nodes start near their
* values and every node carries a 10 Gohm shunt. With 1 Tohm and R2 of 25
* units the first point failed at slow_cold.
.option itl1=500 rshunt=1e10
.nodeset v(xmaster.vg)={vdd-0.5} v(xmaster.vr1)={vdd/3} v(xmaster.vcomp)={vdd/2}
.nodeset v(vg)={vdd-0.5} v(vr1c)={vdd/3} v(vr1m)={vdd/3} v(vcomp)={vdd/2}
.nodeset v(vbn)=0.35 v(vbnr)=0.35
.control
set num_threads=1
save v(vdl) v(pd) v(vr1c) v(vr1m) vbrk#branch vsens#branch vi2#branch vddt#branch
+    v(vcomp) v(xmaster.vcomp)

* ---------------------------------------------------------------- loop gain
op
let vs = v(vdl)
let vh = v(vdl) / 2
set vsup = "$&vs"
set vhalf = "$&vh"

alter @vbrk[acmag] = 1
ac dec 20 1k 1g
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 20 1k 1g
let tv = -ac1.v(vr1c) / ac1.v(vr1m)
let ti = ac2.vbrk#branch / ac2.vsens#branch
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)

* A failed measure keeps the value it had, so each starts from a value that
* no success can give.
let loop_dc_db = -999
let loop_fc_hz = -1
let phase_fc = 999
meas ac loop_dc_db find tmag at=1k
meas ac loop_fc_hz when tmag = 0
meas ac phase_fc find tph when tmag = 0
if (loop_dc_db > 20)
  if (loop_fc_hz > 0)
    if (phase_fc < 0)
      let pm = 180 + phase_fc
      echo "pm_deg = $&pm"
      echo "loop_dc_db = $&loop_dc_db"
      echo "loop_fc_hz = $&loop_fc_hz"
    end
  end
end

* ---------------------------------------------------------------- start-up from power-down
* A source's DC value is also its transient operating point here.
alter vpd dc = $vsup
tran 1n 8u
let i2 = i(vi2)
let vc = v(vcomp)
let vm = v(xmaster.vcomp)
let idd = -i(vddt)

let t_pd = -1
let i2_final = 0
let vc_final = 0
let vm_final = 0
let idd_off = -1
let idd_on = -1
meas tran t_pd when v(pd) = $vhalf fall = 1
meas tran i2_final avg i2 from=7u to=8u
meas tran vc_final avg vc from=7u to=8u
meas tran vm_final avg vm from=7u to=8u
meas tran idd_off avg idd from=0.5u to=0.9u
meas tran idd_on avg idd from=7u to=8u

* Both copies count, so a fault in rct_master's own wiring shows too.
if (i2_final > 0)
  if (vc_final > 0)
    if (vm_final > 0)
      let err = max(abs(i2 / i2_final - 1), abs(vc / vc_final - 1))
      let err = max(err, abs(vm / vm_final - 1))
      let t_out = -1
      let err_end = 1
      meas tran t_out when err = 1.27e-3 cross = last
      meas tran err_end max err from=6u to=8u
      if (err_end < 1.27e-3)
        if (t_out > t_pd)
          if (t_pd > 0)
            let settle = (t_out - t_pd) * 1e6
            echo "settle_us = $&settle"
          end
        end
      end
      let i2_ua = i2_final * 1e6
      echo "i2_ua = $&i2_ua"
      echo "vcomp_v = $&vc_final"
      echo "master_vcomp_v = $&vm_final"
    end
  end
end
if (idd_on > 0)
  let master_on_ua = idd_on * 1e6
  echo "master_on_ua = $&master_on_ua"
end
if (idd_off > 0)
  let master_off_ua = idd_off * 1e6
  echo "master_off_ua = $&master_off_ua"
end
.endc
.end
