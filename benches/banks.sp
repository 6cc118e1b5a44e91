rctune banks: whole master's charge times at words 0 and 16, SW1 low and high
* ----------------------------------------------------------------------------
* banks.sp  master bank B against bank A
* ----------------------------------------------------------------------------

.include $ROOT/spice/rct_tune.spice
.include $ROOT/spice/rct_clkd.spice
.include $ROOT/spice/rct_master.spice

* ---------------------------------------------------------------- supplies and clock
* CLK through 100 ohm with 2 ns edges, as in the whole-circuit bench, but
* low for 1 us of a 1.5 us period: the charge window (CLKD's low time) is
* then 1 us, so that bank B at word 48, which the planted select fault gives
* at word 16 with SW1 high, still charges to VCOMP inside its window at the
* slow corners, where the master calibrates near word 20 with its 0.5 us
* window. The high time, VINT's reset, stays 0.5 us.
vdda  vdda  0 {vdd}
vddt  vddt  0 {vdd}
vclk  clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1.5u)
xrclk clk_s clk 0 rppd w=2.6u l=1u b=0 m=1
cin_clk clk 0 10f

* ---------------------------------------------------------------- controls
* The controls move 1 ns after a falling edge of CLK (at 0.75 us plus 1.5 us
* a window), as the logic's outputs do, so each holds for one charge window
* (CLKD's low time after that edge). Windows 1 to 3 settle the master at
* word 0 with SW1 low; window 4 is word 0 and window 5 word 16 with SW1 low;
* SW1 rises for window 6, which settles at word 16; window 7 is word 16 and
* window 8 word 0 with SW1 high.
vpd  l_pd  0 0
vsw2 l_sw2 0 0
vm3  l_m3  0 0
vm2  l_m2  0 0
vm1  l_m1  0 0
vm0  l_m0  0 0
vm5  l_m5  0 0
vm4  l_m4  0 pwl(0 0 6.751u 0 6.752u {vdd} 11.251u {vdd} 11.252u 0)
vsw1 l_sw1 0 pwl(0 0 8.251u 0 8.252u {vdd})

* ---------------------------------------------------------------- master and its bias
xbias vdda 0 vbn vcm ibt rct_bias
xtune vddt 0 ibt clk cmp l_pd l_sw1 l_sw2 l_m5 l_m4 l_m3 l_m2 l_m1 l_m0 rct_tune

* As in the model's master deck, the reference nodes start near their values
* and every node carries a 10 Gohm shunt. With the default sparse solver the
* tt run stopped at 5.259 us (timestep too small at the bias start-up node),
* and with KLU it runs through, as the calibration decks do.
.option klu itl1=500 rshunt=1e10
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(xtune.xmaster.vg)={vdd-0.5}
.nodeset v(xtune.xmaster.vr1)={vdd/3} v(xtune.xmaster.vcomp)={vdd*25/54}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
save v(clk) v(vddt) v(cmp) v(xtune.xmaster.clkc) v(xtune.xmaster.vint) v(xtune.xmaster.vcomp) v(xtune.xmaster.rsti)
tran 2n 12.8u 0 20n
wrdata banks_tran.txt v(clk) v(vddt) v(cmp) v(xtune.xmaster.clkc) v(xtune.xmaster.vint) v(xtune.xmaster.vcomp) v(xtune.xmaster.rsti)
.endc
.end
