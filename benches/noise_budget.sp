rctune noise_budget: slave noise by source at a fixed word
* ----------------------------------------------------------------------------
* noise_budget.sp  slave noise by source at a fixed word
* ----------------------------------------------------------------------------

.include $ROOT/spice/rct_ana.spice
.include $ROOT/spice/rct_tune.spice
.include $ROOT/spice/rct_clkd.spice
.include $ROOT/spice/rct_filter.spice
.include $ROOT/spice/rct_master.spice

* ---------------------------------------------------------------- slave word
.param word = 17
.param bit0 = {word - 2*floor(word/2)}
.param bit1 = {floor(word/2) - 2*floor(word/4)}
.param bit2 = {floor(word/4) - 2*floor(word/8)}
.param bit3 = {floor(word/8) - 2*floor(word/16)}
.param bit4 = {floor(word/16) - 2*floor(word/32)}
.param bit5 = {floor(word/32) - 2*floor(word/64)}

* the parameter on a node, for the read-back check
vword word_n 0 {word}

* ---------------------------------------------------------------- supplies
* The state that calib leaves for its .noise: filter on, master switched off.
vdda vdda 0 {vdd}
vddt vddt 0 0
vss  vss  0 0

* ---------------------------------------------------------------- clock at its DC level, through 100 ohm
vclk  clk_s 0 0
xrclk clk_s clk rppd_100
cin_clk clk 0 10f

* ---------------------------------------------------------------- input, 100 ohm per side at VCM
* As in calib: the noise input is vinp, and ngspice refers the output noise
* to it alone at unit AC, so the figure is the differential input noise.
ecm  cm_s  0 vcm 0 1
vinp inp_s cm_s dc 0 ac 0.5
vinn inn_s cm_s dc 0 ac -0.5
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

* ---------------------------------------------------------------- logic outputs, static
* The levels that calib holds after DONE: the word, DONE and PD high, the
* master's controls low.
vl_c5   l_c5   0 {vdd*bit5}
vl_c4   l_c4   0 {vdd*bit4}
vl_c3   l_c3   0 {vdd*bit3}
vl_c2   l_c2   0 {vdd*bit2}
vl_c1   l_c1   0 {vdd*bit1}
vl_c0   l_c0   0 {vdd*bit0}
vl_done l_done 0 {vdd}
vl_pd   l_pd   0 {vdd}
vl_sw1  l_sw1  0 0
vl_sw2  l_sw2  0 0
vl_m5   l_m5   0 0
vl_m4   l_m4   0 0
vl_m3   l_m3   0 0
vl_m2   l_m2   0 0
vl_m1   l_m1   0 0
vl_m0   l_m0   0 0

* ---------------------------------------------------------------- lone slave unit
* Its own noise run compares the unit's input noise with 4kTR. The load is
* noiseless, so the input-referred density is the unit's own.
vunit unit_s 0 dc 0.1 ac 1
xunit unit_s unit 0 rct_runit
runit unit 0 5k noisy=0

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
* calib's guesses, Newton limit and shunt for the slave's operating point
.option itl1=500 rshunt=1e12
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

* A failed Newton, gmin and source stepping must stop the run, so ngspice's
* transient operating point is switched off.
optran 1 1 1 0 0 0

* ---------------------------------------------------------------- word on the slave lines
* The word is printed only where the slave's lines carry the parameter.
op
let vhalf = v(vdda)/2
let word_read = 32*(v(xana.d5) gt vhalf) + 16*(v(xana.d4) gt vhalf) + 8*(v(xana.d3) gt vhalf)
let word_read = word_read + 4*(v(xana.d2) gt vhalf) + 2*(v(xana.d1) gt vhalf) + (v(xana.d0) gt vhalf)
if abs(word_read - v(word_n)) lt 0.5
  echo "word = $&word_read"
end
let out_cm_v = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm_v"
let unit_ohm = 5e3 * (v(unit_s) - v(unit)) / v(unit)
echo "unit_ohm = $&unit_ohm"

* ---------------------------------------------------------------- noise with every source's share
* The band, points and nodes of calib's .noise. The summary argument adds
* each noise generator's integrated share to the noise2 plot.
noise v(outp,outn) vinp dec 50 10k 1meg 1
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
set filetype=ascii
write noise_budget.raw

* ---------------------------------------------------------------- lone unit, 10 kHz band at 1 MHz
noise v(unit) vunit lin 2 0.99meg 1meg
let unit_nv = inoise_total / sqrt(10e3) * 1e9
echo "unit_nv = $&unit_nv"
.endc
.end
