rctune calib: power-up, calibration through the logic, then .ac and .noise
* ----------------------------------------------------------------------------
* calib.sp  whole-macro calibration, response and noise
* ----------------------------------------------------------------------------

.include $ROOT/spice/rct_ana.spice
.include $ROOT/spice/rct_tune.spice
.include $ROOT/spice/rct_clkd.spice
.include $ROOT/spice/rct_filter.spice
.include $ROOT/spice/rct_master.spice

* ---------------------------------------------------------------- timing
* RST_N is released exactly 10 us after VDDA passes 1.08 V, the shortest
* reset that the port table allows after power-up.
.param t_ramp  = 2u
.param t_valid = {t_ramp*1.08/vdd}
.param t_rel   = {t_valid + 10u}

* ---------------------------------------------------------------- review settings
* The defaults make the calibration run. The review configuration sets them
* per corner: a RECAL pulse at t_recal, a master held powered from the start,
* or a capacitor added on VINT.
.param t_stop       = 52u
.param t_recal      = 1
.param pd_forced    = 0
.param c_vint_extra = 0
.csparam tstop = {t_stop}

* ---------------------------------------------------------------- supplies
* The DC value is the one that .ac and .noise see; the transient ramps.
vdda vdda 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vddt vddt 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vss  vss  0 0

* ---------------------------------------------------------------- clock, reset, recal
* 1 MHz, 50 % duty, 2 ns edges, through 100 ohm
vclk   clk_s   0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xrclk   clk_s   clk     rppd_100
vrst   rst_s   0 pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd})
xrrst   rst_s   rst_n   rppd_100
vrecal recal_s 0 pwl(0 0 {t_recal} 0 {t_recal+2n} {vdd} {t_recal+1u} {vdd} {t_recal+1.002u} 0)
xrrecal recal_s recal   rppd_100
cin_clk   clk   0 10f
cin_rst   rst_n 0 10f
cin_recal recal 0 10f

* ---------------------------------------------------------------- input, 100 ohm per side at VCM
* The driving stage takes its common mode from VCM through its own CMFB and
* draws no current from it, as ecm does. A 250 kHz tone of 20 mV differential
* checks that the filter passes signal after the supply ramp in the transient.
* The AC and noise input is vinp.
ecm  cm_s  0 vcm 0 1
vinp inp_s cm_s dc 0 ac 0.5  sin(0  10m 250k 0)
vinn inn_s cm_s dc 0 ac -0.5 sin(0 -10m 250k 0)
xrinp inp_s inp rppd_100
xrinn inn_s inn rppd_100

* ---------------------------------------------------------------- output load
xcloadp outp 0 cap_cmim_1p
xcloadn outn 0 cap_cmim_1p
xrload  outp outn rppd_100k

* ---------------------------------------------------------------- macro
xana vdda vddt vss inp inn outp outn vcm clk done
+ code5 code4 code3 code2 code1 code0
+ l_pd l_sw1 l_sw2 l_m5 l_m4 l_m3 l_m2 l_m1 l_m0
+ l_done l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 cmp rct_ana
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cdone  done  0 20f
cvint_extra xana.xtune.xmaster.vint 0 {c_vint_extra}

* ---------------------------------------------------------------- control logic, Verilator through d_cosim
.model adc_ctl adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model dac_ctl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model ctrl_model d_cosim(simulation="$ROOT/build/cosim/rct_ctrl_cosim.so")

aadc [clk rst_n recal cmp] [d_clk d_rst_n d_recal d_cmp] adc_ctl
actrl [d_clk d_rst_n d_recal d_cmp]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_sw1 d_sw2 d_pd] ctrl_model
adac [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_sw1 d_sw2 d_pd]
+ [b_c5 b_c4 b_c3 b_c2 b_c1 b_c0 b_done b_m5 b_m4 b_m3 b_m2 b_m1 b_m0 b_sw1 b_sw2 b_pd] dac_ctl

* ---------------------------------------------------------------- logic outputs or static levels
* .ac and .noise keep no XSPICE state, so after the transient each logic
* line is moved from its bridge (rb_*) to a static source (rs_*, vs_*) that
* holds the level the transient ended with.
rb_c5    b_c5    l_c5    1k
rb_c4    b_c4    l_c4    1k
rb_c3    b_c3    l_c3    1k
rb_c2    b_c2    l_c2    1k
rb_c1    b_c1    l_c1    1k
rb_c0    b_c0    l_c0    1k
rb_done  b_done  l_done  1k
rb_m5    b_m5    l_m5    1k
rb_m4    b_m4    l_m4    1k
rb_m3    b_m3    l_m3    1k
rb_m2    b_m2    l_m2    1k
rb_m1    b_m1    l_m1    1k
rb_m0    b_m0    l_m0    1k
rb_sw1   b_sw1   l_sw1   1k
rb_sw2   b_sw2   l_sw2   1k
rb_pd    b_pd    l_pd    {pd_forced > 0 ? 1e12 : 1k}
rs_c5    s_c5    l_c5    1e12
rs_c4    s_c4    l_c4    1e12
rs_c3    s_c3    l_c3    1e12
rs_c2    s_c2    l_c2    1e12
rs_c1    s_c1    l_c1    1e12
rs_c0    s_c0    l_c0    1e12
rs_done  s_done  l_done  1e12
rs_m5    s_m5    l_m5    1e12
rs_m4    s_m4    l_m4    1e12
rs_m3    s_m3    l_m3    1e12
rs_m2    s_m2    l_m2    1e12
rs_m1    s_m1    l_m1    1e12
rs_m0    s_m0    l_m0    1e12
rs_sw1   s_sw1   l_sw1   1e12
rs_sw2   s_sw2   l_sw2   1e12
rs_pd    s_pd    l_pd    {pd_forced > 0 ? 1 : 1e12}
vs_c5    s_c5    0 0
vs_c4    s_c4    0 0
vs_c3    s_c3    0 0
vs_c2    s_c2    0 0
vs_c1    s_c1    0 0
vs_c0    s_c0    0 0
vs_done  s_done  0 0
vs_m5    s_m5    0 0
vs_m4    s_m4    0 0
vs_m3    s_m3    0 0
vs_m2    s_m2    0 0
vs_m1    s_m1    0 0
vs_m0    s_m0    0 0
vs_sw1   s_sw1   0 0
vs_sw2   s_sw2   0 0
vs_pd    s_pd    0 0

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
* The slave's .ac point is found afresh after the transient. Without the
* mid-rail guesses, the shunt and the longer Newton limit, ngspice reaches it
* only by its transient fallback, with singular matrices inside rppd units.
.option klu itl1=500 rshunt=1e12
.nodeset v(xana.vbn)=0.35 v(vcm)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xana.xfilter.xap)={vdd/2} v(xana.xfilter.xan)={vdd/2}
.nodeset v(xana.xfilter.vgap)={vdd/2} v(xana.xfilter.vgan)={vdd/2}
.nodeset v(xana.xfilter.oap)={vdd/2} v(xana.xfilter.oan)={vdd/2}
.nodeset v(xana.xfilter.xbp)={vdd/2} v(xana.xfilter.xbn)={vdd/2}
.nodeset v(xana.xfilter.vgbp)={vdd/2} v(xana.xfilter.vgbn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xana.xfilter.xoa.s1p)={vdd/2} v(xana.xfilter.xoa.s1n)={vdd/2}
.nodeset v(xana.xfilter.xoa.vsense)={vdd/2} v(xana.xfilter.xoa.ntail)=0.2
.nodeset v(xana.xfilter.xob.s1p)={vdd/2} v(xana.xfilter.xob.s1n)={vdd/2}
.nodeset v(xana.xfilter.xob.vsense)={vdd/2} v(xana.xfilter.xob.ntail)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- transient
save v(vdda) v(vddt) v(clk) v(rst_n) v(done) v(cmp) v(outp) v(outn) v(vcm)
+ v(l_m5) v(l_m4) v(l_m3) v(l_m2) v(l_m1) v(l_m0) v(l_sw1) v(l_sw2) v(l_pd)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xana.xtune.clkd) i(vdda) i(vddt) v(xana.xtune.xmaster.rsti)
+ v(xana.xtune.xmaster.a0) v(xana.xtune.xmaster.a1) v(xana.xtune.xmaster.a2) v(xana.xtune.xmaster.a3)
+ v(xana.xtune.xmaster.a4) v(xana.xtune.xmaster.a5) v(xana.xtune.xmaster.an0)
+ v(xana.xtune.xmaster.an1) v(xana.xtune.xmaster.an2) v(xana.xtune.xmaster.an3)
+ v(xana.xtune.xmaster.an4) v(xana.xtune.xmaster.an5) v(xana.xtune.xmaster.b0)
+ v(xana.xtune.xmaster.b1) v(xana.xtune.xmaster.b2) v(xana.xtune.xmaster.b3) v(xana.xtune.xmaster.b4)
+ v(xana.xtune.xmaster.b5) v(xana.xtune.xmaster.bn0) v(xana.xtune.xmaster.bn1)
+ v(xana.xtune.xmaster.bn2) v(xana.xtune.xmaster.bn3) v(xana.xtune.xmaster.bn4)
+ v(xana.xtune.xmaster.bn5) v(xana.xtune.xmaster.bf) v(xana.xtune.xmaster.bfn) v(xana.xtune.sw1)
+ v(xana.xtune.xmaster.sw1n) v(xana.xtune.sw2) v(xana.xtune.xmaster.sw2n)
tran 2n $&tstop 0 20n
let vsup = v(vdda)[length(v(vdda))-1]
let vhalf = vsup/2

* The post script takes DONE's delay, the CLKD window and the supply figures
* from calib_tran.txt. DONE's time is still needed here for the latched word.
meas tran t_done when v(done)=vhalf rise=1 > /dev/null

* ---------------------------------------------------------------- latched word
* Comparisons are written gt, since ">" redirects output in ngspice's
* control language.
let t_code = t_done + 1u
meas tran c5 find v(code5) at=t_code > /dev/null
meas tran c4 find v(code4) at=t_code > /dev/null
meas tran c3 find v(code3) at=t_code > /dev/null
meas tran c2 find v(code2) at=t_code > /dev/null
meas tran c1 find v(code1) at=t_code > /dev/null
meas tran c0 find v(code0) at=t_code > /dev/null
let b5 = c5 gt vhalf
let b4 = c4 gt vhalf
let b3 = c3 gt vhalf
let b2 = c2 gt vhalf
let b1 = c1 gt vhalf
let b0 = c0 gt vhalf
let code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
let t_end = tstop - 0.5u
meas tran e5 find v(code5) at=t_end > /dev/null
meas tran e4 find v(code4) at=t_end > /dev/null
meas tran e3 find v(code3) at=t_end > /dev/null
meas tran e2 find v(code2) at=t_end > /dev/null
meas tran e1 find v(code1) at=t_end > /dev/null
meas tran e0 find v(code0) at=t_end > /dev/null
let code_end = 32*(e5 gt vhalf) + 16*(e4 gt vhalf) + 8*(e3 gt vhalf) + 4*(e2 gt vhalf) + 2*(e1 gt vhalf) + (e0 gt vhalf)
meas tran t_done_last when v(done)=vhalf rise=last > /dev/null
let done_last_us = t_done_last*1e6

echo "code = $&code"
echo "code_end = $&code_end"
echo "done_last_us = $&done_last_us"
wrdata calib_tran.txt v(clk) v(rst_n) v(done) v(cmp) v(outp) v(outn) v(vcm) v(l_m5) v(l_m4) v(l_m3) v(l_m2) v(l_m1) v(l_m0) v(l_sw1) v(l_sw2) v(l_pd) v(vdda) i(vdda) i(vddt) v(xana.xtune.clkd)

* ---------------------------------------------------------------- control settling
* A control is moving while it is between 10 and 90 % of the supply. The
* post script compares each release of VINT's reset with the last move.
let lo = 0.1*vsup
let hi = 0.9*vsup
let moving = 0*v(clk)
set controls = ( xana.xtune.xmaster.a0 xana.xtune.xmaster.a1 xana.xtune.xmaster.a2 xana.xtune.xmaster.a3 xana.xtune.xmaster.a4 xana.xtune.xmaster.a5 )
set controls = ( $controls xana.xtune.xmaster.an0 xana.xtune.xmaster.an1 xana.xtune.xmaster.an2 xana.xtune.xmaster.an3 xana.xtune.xmaster.an4 xana.xtune.xmaster.an5 )
set controls = ( $controls xana.xtune.xmaster.b0 xana.xtune.xmaster.b1 xana.xtune.xmaster.b2 xana.xtune.xmaster.b3 xana.xtune.xmaster.b4 xana.xtune.xmaster.b5 )
set controls = ( $controls xana.xtune.xmaster.bn0 xana.xtune.xmaster.bn1 xana.xtune.xmaster.bn2 xana.xtune.xmaster.bn3 xana.xtune.xmaster.bn4 xana.xtune.xmaster.bn5 )
set controls = ( $controls xana.xtune.xmaster.bf xana.xtune.xmaster.bfn xana.xtune.sw1 xana.xtune.xmaster.sw1n xana.xtune.sw2 xana.xtune.xmaster.sw2n )
foreach node $controls
  let moving = moving + (v($node) gt lo)*(v($node) lt hi)
end
wrdata calib_ctrl.txt moving v(xana.xtune.xmaster.rsti) v(l_pd)

* ---------------------------------------------------------------- static word for .ac and .noise
let lv_c5 = b5*vsup
let lv_c4 = b4*vsup
let lv_c3 = b3*vsup
let lv_c2 = b2*vsup
let lv_c1 = b1*vsup
let lv_c0 = b0*vsup
alter @vs_c5[dc] = lv_c5
alter @vs_c4[dc] = lv_c4
alter @vs_c3[dc] = lv_c3
alter @vs_c2[dc] = lv_c2
alter @vs_c1[dc] = lv_c1
alter @vs_c0[dc] = lv_c0
alter @vs_done[dc] = vsup
alter @vs_pd[dc] = vsup

* The master is powered down and carries no signal to the slave, so VDDT is
* switched off for .ac and .noise. With it on, the DC point of its gates,
* latches and off switches fails Newton, gmin and source stepping, and the
* transient fallback starts from the ramp's first point. Both supplies get
* flat waveforms, so that no analysis can see the ramp.
let flat_on = vector(4)
let flat_on[1] = vsup
let flat_on[2] = 1
let flat_on[3] = vsup
let flat_off = 0*vector(4)
let flat_off[2] = 1
alter @vdda[pwl] = flat_on
alter @vddt[pwl] = flat_off
alter @vddt[dc] = 0
alter @rb_c5[resistance] = 1e12
alter @rs_c5[resistance] = 1
alter @rb_c4[resistance] = 1e12
alter @rs_c4[resistance] = 1
alter @rb_c3[resistance] = 1e12
alter @rs_c3[resistance] = 1
alter @rb_c2[resistance] = 1e12
alter @rs_c2[resistance] = 1
alter @rb_c1[resistance] = 1e12
alter @rs_c1[resistance] = 1
alter @rb_c0[resistance] = 1e12
alter @rs_c0[resistance] = 1
alter @rb_done[resistance] = 1e12
alter @rs_done[resistance] = 1
alter @rb_m5[resistance] = 1e12
alter @rs_m5[resistance] = 1
alter @rb_m4[resistance] = 1e12
alter @rs_m4[resistance] = 1
alter @rb_m3[resistance] = 1e12
alter @rs_m3[resistance] = 1
alter @rb_m2[resistance] = 1e12
alter @rs_m2[resistance] = 1
alter @rb_m1[resistance] = 1e12
alter @rs_m1[resistance] = 1
alter @rb_m0[resistance] = 1e12
alter @rs_m0[resistance] = 1
alter @rb_sw1[resistance] = 1e12
alter @rs_sw1[resistance] = 1
alter @rb_sw2[resistance] = 1e12
alter @rs_sw2[resistance] = 1
alter @rb_pd[resistance] = 1e12
alter @rs_pd[resistance] = 1

* ---------------------------------------------------------------- response and noise at the latched word
save v(outp) v(outn)
ac dec 200 10k 20meg
let hdiff = v(outp) - v(outn)
wrdata calib_ac.txt hdiff

* noise refuses KLU, and writes nothing while the transient's save list holds
option sparse
save all
noise v(outp,outn) vinp dec 50 10k 1meg
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
