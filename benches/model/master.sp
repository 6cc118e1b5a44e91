rctune model start: charge time in the master at a static word
* ----------------------------------------------------------------------------
* start.sp  charge start and window in the master, static controls
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/rct_tune.spice
.include $ROOT/spice/rct_clkd.spice
.include $ROOT/spice/rct_master.spice

.param code = 32
.param sw1  = 0
.param sw2  = 0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

* ---------------------------------------------------------------- supplies, clock through 100 ohm
vdda  vdda  0 {vdd}
vddt  vddt  0 {vdd}
vclk  clk_s 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xrclk clk_s clk 0 rppd w=2.6u l=1u b=0 m=1
cin_clk clk 0 10f

* ---------------------------------------------------------------- static controls, master powered
vpd  l_pd  0 0
vsw1 l_sw1 0 {vdd*sw1}
vsw2 l_sw2 0 {vdd*sw2}
vm5  l_m5  0 {vdd*bit5}
vm4  l_m4  0 {vdd*bit4}
vm3  l_m3  0 {vdd*bit3}
vm2  l_m2  0 {vdd*bit2}
vm1  l_m1  0 {vdd*bit1}
vm0  l_m0  0 {vdd*bit0}

xbias vdda 0 vbn vcm ibt rct_bias
xtune vddt 0 ibt clk cmp l_pd l_sw1 l_sw2 l_m5 l_m4 l_m3 l_m2 l_m1 l_m0 rct_tune

* As in the iref bench, the reference nodes start near their values and every
* node carries a 10 Gohm shunt; with 1 Tohm and a VCOMP guess of VDD/2 the
* first point failed at slow_cold and slow_hot in a copy of the master whose
* select logic differed by one gate input.
.option itl1=500 rshunt=1e10
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(xtune.xmaster.vg)={vdd-0.5}
.nodeset v(xtune.xmaster.vr1)={vdd/3} v(xtune.xmaster.vcomp)={vdd*25/54}

.control
set num_threads=1
optran 1 1 1 0 1u 0
save v(vddt) v(xtune.xmaster.clkc) v(xtune.xmaster.vint) v(xtune.xmaster.vcomp) v(xtune.xmaster.rsti)
tran 2n 4.3u 0 20n
let vhalf = v(vddt)[length(v(vddt))-1] / 2
let over = v(xtune.xmaster.vint) - v(xtune.xmaster.vcomp)

* The fourth charge window, from 3.75 to 4.25 us
meas tran t_open when v(xtune.xmaster.clkc)=vhalf fall=1 td=3.6u
meas tran t_close when v(xtune.xmaster.clkc)=vhalf rise=1 td=3.9u
meas tran t_release when v(xtune.xmaster.rsti)=vhalf fall=1 td=3.6u
meas tran t_cross when over=0 rise=1 td=3.8u
let window_ns = (t_close - t_open)*1e9
let charge_ns = (t_cross - t_open)*1e9
let release_ns = (t_release - t_open)*1e9
echo "window_ns = $&window_ns"
echo "charge_ns = $&charge_ns"
echo "release_ns = $&release_ns"
.endc
.end
