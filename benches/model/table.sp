rctune model table: master core charge times at the codes that fix its table
* ----------------------------------------------------------------------------
* table.sp  core charge times at chosen codes
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/netlist/rct_bias.spice
.include $ROOT/build/netlist/rct_iref.spice

* ---------------------------------------------------------------- timing
* The word, SW1 and the reset window are piecewise-linear sources that the
* bench script writes from its schedule of codes, one slot each.
.param tstop = 1u
.param tcal  = 1u
.param tmax  = 5n

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vddt  vddt  0  {vdd}
vdl   vdl   0  {vdd}
ven   en    0  {vdd}
venb  enb   0  0

* ---------------------------------------------------------------- reference
xbias  vdda 0 vbn vcm ibt  rct_bias
xiref  vddt 0 ibt en enb vg vr1 vcomp vcas  rct_iref

* ---------------------------------------------------------------- word, SW1 and reset window
* va0 to va5, vsw1 and vwin come from the bench script.

* ---------------------------------------------------------------- select logic of rct_master
* Ideal gates stand in for the kit cells, as in the core bench.
bsw1n sw1n  0  v = {vdd} - v(sw1)
bbf   bf    0  v = v(sw1)
bbfn  bfn   0  v = {vdd} - v(sw1)
ban0  an0   0  v = {vdd} - v(a0)
ban1  an1   0  v = {vdd} - v(a1)
ban2  an2   0  v = {vdd} - v(a2)
ban3  an3   0  v = {vdd} - v(a3)
ban4  an4   0  v = {vdd} - v(a4)
ban5  an5   0  v = {vdd} - v(a5)
bb0   b0    0  v = v(a0) * v(sw1) / {vdd}
bb1   b1    0  v = v(a1) * v(sw1) / {vdd}
bb2   b2    0  v = v(a2) * v(sw1) / {vdd}
bb3   b3    0  v = v(a3) * v(sw1) / {vdd}
bb4   b4    0  v = v(a4) * v(sw1) / {vdd}
bb5   b5    0  v = v(a5) * v(sw1) / {vdd}
bbn0  bn0   0  v = {vdd} - v(b0)
bbn1  bn1   0  v = {vdd} - v(b1)
bbn2  bn2   0  v = {vdd} - v(b2)
bbn3  bn3   0  v = {vdd} - v(b3)
bbn4  bn4   0  v = {vdd} - v(b4)
bbn5  bn5   0  v = {vdd} - v(b5)

* ---------------------------------------------------------------- reset
* RSTI is held while the window is high and closes again as soon as VINT
* passes VCOMP, so that the mirror never leaves saturation.
sset  vdl    flag  vint vcomp  sflag
sclr  flag   0     win  0      swin
cflag flag   0  20f
brst  rst_s  0  v = max(v(flag), v(win))
rrst  rst_s  rsti  20k
crst  rsti   0  100f
.model sflag sw vt=0.02 vh=0.005 ron=1k roff=1e12
.model swin  sw vt={vdd/2} vh=0.1 ron=200k roff=1e12

* ---------------------------------------------------------------- core
xdut  vddt 0 vg vcas vr1 vcomp vint rsti sw1 sw1n
+     a0 a1 a2 a3 a4 a5 an0 an1 an2 an3 an4 an5
+     b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
+     bf bfn  rct_tunecore

* ---------------------------------------------------------------- calibration
* An ideal capacitor on VINT, zero in the sweep and set by alter in the two
* calibration runs, turns the charge time into capacitance.
* 160 fF keeps a calibration charge at code 0 inside its 0.55 us slot at
* the slow corners.
.param ccal_value = 160f
ccal  vint  0  0

.option itl1=500 rshunt=1e12
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35

.csparam tstop = {tstop}
.csparam tcal = {tcal}
.csparam tmax = {tmax}
.csparam ccal_value = {ccal_value}
.csparam ccal_half = {ccal_value / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0

* ---------------------------------------------------------------- sweep
save v(vint) v(vcomp) v(rsti) v(xdut.xa0_1) v(xdut.xb0_1)
tran 1n $&tstop 0 $&tmax
wrdata table_sweep.txt v(vint) v(vcomp) v(rsti) v(xdut.xa0_1) v(xdut.xb0_1)

* ---------------------------------------------------------------- calibration runs
* The first slots again, with half of ccal_value on VINT and then with all
* of it.
alter ccal = $&ccal_half
tran 1n $&tcal 0 $&tmax
wrdata table_half.txt v(vint) v(vcomp) v(rsti)
alter ccal = $&ccal_value
tran 1n $&tcal 0 $&tmax
wrdata table_full.txt v(vint) v(vcomp) v(rsti)
.endc
.end
