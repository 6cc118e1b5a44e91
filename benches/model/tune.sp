rctune model tune: calibration of the master through the logic
* ----------------------------------------------------------------------------
* tune.sp  master calibration on transistors, no slave
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/rct_tune.spice
.include $ROOT/spice/rct_clkd.spice
.include $ROOT/spice/rct_master.spice

* ---------------------------------------------------------------- timing
* The same supply ramp and reset release as the whole-circuit bench.
.param t_ramp  = 2u
.param t_valid = {t_ramp*1.08/vdd}
.param t_rel   = {t_valid + 10u}
.param t_stop  = {t_rel + 30u}
.csparam tstop = {t_stop}

* ---------------------------------------------------------------- supplies
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddt vddt 0 pwl(0 0 {t_ramp} {vdd})

* ---------------------------------------------------------------- clock and reset, through 100 ohm
vclk   clk_s   0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xrclk  clk_s   clk    0 rppd w=2.6u l=1u b=0 m=1
vrst   rst_s   0 pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd})
xrrst  rst_s   rst_n  0 rppd w=2.6u l=1u b=0 m=1
vrecal recal   0 0
cin_clk clk   0 10f
cin_rst rst_n 0 10f

* ---------------------------------------------------------------- master and its bias
xbias vdda 0 vbn vcm ibt rct_bias
xtune vddt 0 ibt clk cmp l_pd l_sw1 l_sw2 l_m5 l_m4 l_m3 l_m2 l_m1 l_m0 rct_tune

* ---------------------------------------------------------------- control logic, Verilator through d_cosim
.model adc_ctl adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model dac_ctl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model ctrl_model d_cosim(simulation="$ROOT/build/cosim/rct_ctrl_cosim.so")

aadc [clk rst_n recal cmp] [d_clk d_rst_n d_recal d_cmp] adc_ctl
actrl [d_clk d_rst_n d_recal d_cmp]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_sw1 d_sw2 d_pd] ctrl_model
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_sw1 d_sw2 d_pd]
+ [l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_done l_m5 l_m4 l_m3 l_m2 l_m1 l_m0 l_sw1 l_sw2 l_pd] dac_ctl

* ---------------------------------------------------------------- loads of the logic outputs
* The slave word lines stand for the drivers' inputs in the macro.
cl_c5   l_c5   0 5f
cl_c4   l_c4   0 5f
cl_c3   l_c3   0 5f
cl_c2   l_c2   0 5f
cl_c1   l_c1   0 5f
cl_c0   l_c0   0 5f
cl_done l_done 0 5f

.option klu itl1=500 rshunt=1e12
.nodeset v(vbn)=0.35 v(vcm)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(clk) v(rst_n) v(cmp) v(l_m5) v(l_m4) v(l_m3) v(l_m2) v(l_m1) v(l_m0)
+ v(l_sw1) v(l_sw2) v(l_pd) v(l_done) v(l_c5) v(l_c4) v(l_c3) v(l_c2) v(l_c1) v(l_c0)
+ v(xtune.clkd) v(vddt)
tran 2n $&tstop 0 20n
let vsup = v(vddt)[length(v(vddt))-1]
let vhalf = vsup/2

* ---------------------------------------------------------------- CLKD window, inside phase 1
meas tran t_ck_r when v(clk)=vhalf rise=1 td=15.2u
meas tran t_cd_r when v(xtune.clkd)=vhalf rise=1 td=15.2u
meas tran t_ck_f when v(clk)=vhalf fall=1 td=15.2u
meas tran t_cd_f when v(xtune.clkd)=vhalf fall=1 td=15.2u
let window_err_ns = ((t_cd_r - t_ck_r) - (t_cd_f - t_ck_f))*1e9
echo "window_err_ns = $&window_err_ns"

meas tran t_rel when v(rst_n)=vhalf rise=1
meas tran t_done when v(l_done)=vhalf rise=1
let done_us = (t_done - t_rel)*1e6
echo "done_us = $&done_us"

wrdata tune_tran.txt v(clk) v(cmp) v(l_m5) v(l_m4) v(l_m3) v(l_m2) v(l_m1) v(l_m0) v(l_sw1) v(l_sw2) v(l_pd) v(l_done) v(l_c5) v(l_c4) v(l_c3) v(l_c2) v(l_c1) v(l_c0)
.endc
.end
