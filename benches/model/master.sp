rctune model master: charge times and decisions of the master at set words
* ----------------------------------------------------------------------------
* master.sp  master charge times and comparator decisions
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/rct_tune.spice
.include $ROOT/spice/rct_clkd.spice
.include $ROOT/spice/rct_master.spice

* ---------------------------------------------------------------- timing
* The controls are piecewise-linear sources that the bench script writes from
* its schedule, one charge window each, and they move just after each falling
* edge of CLK, as the logic's outputs do.
.param tstop = 4.3u

vdda  vdda  0 {vdd}
vddt  vddt  0 {vdd}
vclk  clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xrclk clk_s clk 0 rppd w=2.6u l=1u b=0 m=1
cin_clk clk 0 10f

* ---------------------------------------------------------------- controls, master powered
* vsw1, vsw2 and vm0 to vm5 come from the bench script.
vpd  l_pd  0 0

xbias vdda 0 vbn vcm ibt rct_bias
xtune vddt 0 ibt clk cmp l_pd l_sw1 l_sw2 l_m5 l_m4 l_m3 l_m2 l_m1 l_m0 rct_tune

* As in the iref bench, the reference nodes start near their values and every
* node carries a 10 Gohm shunt; with 1 Tohm and a VCOMP guess of VDD/2 the
* first point failed at slow_cold and slow_hot in a copy of the master whose
* select logic differed by one gate input.
.option itl1=500 rshunt=1e10
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(xtune.xmaster.vg)={vdd-0.5}
.nodeset v(xtune.xmaster.vr1)={vdd/3} v(xtune.xmaster.vcomp)={vdd*25/54}

.csparam tstop = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
save v(clk) v(vddt) v(cmp) v(xtune.xmaster.clkc) v(xtune.xmaster.vint) v(xtune.xmaster.vcomp) v(xtune.xmaster.rsti)
tran 2n $&tstop 0 20n
wrdata master_tran.txt v(clk) v(vddt) v(cmp) v(xtune.xmaster.clkc) v(xtune.xmaster.vint) v(xtune.xmaster.vcomp) v(xtune.xmaster.rsti)
.endc
.end
