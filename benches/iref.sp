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
set wr_singlescale
set wr_vecnames
* Seventeen digits carry every double unchanged into the post script.
set numdgt=16
save v(vdl) v(pd) v(vr1c) v(vr1m) vbrk#branch vsens#branch vi2#branch vddt#branch
+    v(vcomp) v(xmaster.vcomp)

* ---------------------------------------------------------------- loop gain
* iref_post.py forms the loop gain from the two injections in iref_ac.txt.
op
let vs = v(vdl)
set vsup = "$&vs"

alter @vbrk[acmag] = 1
ac dec 20 1k 1g
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 20 1k 1g
let vbrk_vr1c = ac1.v(vr1c)
let vbrk_vr1m = ac1.v(vr1m)
let ibrk_vbrk = vbrk#branch
let ibrk_vsens = vsens#branch
wrdata iref_ac.txt vbrk_vr1c vbrk_vr1m ibrk_vbrk ibrk_vsens

* ---------------------------------------------------------------- start-up from power-down
* A source's DC value is also its transient operating point here. The
* largest step is given, since the default, the print step of 1 ns, held
* both masters to 8000 steps.
alter vpd dc = $vsup
tran 1n 8u 0 10n
let i2 = i(vi2)
let vc = v(vcomp)
let vm = v(xmaster.vcomp)
let idd = -i(vddt)
wrdata iref_tran.txt v(pd) v(vdl) i2 vc vm idd
.endc
.end
