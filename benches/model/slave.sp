rctune model slave: slave filter response at one word
* ----------------------------------------------------------------------------
* slave.sp  slave response at a fixed word
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/rct_filter.spice

* ---------------------------------------------------------------- word
.param code = 32
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

* ---------------------------------------------------------------- supply and bias
* IBT feeds the master, which takes its current from VDDT. It is loaded here
* from a source of its own, so that VDDA carries the bias and the slave only.
vdda vdda 0 dc {vdd}
vibt vibt 0 dc {vdd}
vss  vss  0 0
xbias vdda vss vbn vcm ibt rct_bias
xribt ibt vibt 0 rppd w=1e-6 l=400e-6 b=0 m=1

* ---------------------------------------------------------------- word drivers, static levels
vl5 l5 0 dc {vdd*bit5}
vl4 l4 0 dc {vdd*bit4}
vl3 l3 0 dc {vdd*bit3}
vl2 l2 0 dc {vdd*bit2}
vl1 l1 0 dc {vdd*bit1}
vl0 l0 0 dc {vdd*bit0}
xdrv5 d5 l5 vdda vss sg13g2_buf_4
xdrv4 d4 l4 vdda vss sg13g2_buf_4
xdrv3 d3 l3 vdda vss sg13g2_buf_4
xdrv2 d2 l2 vdda vss sg13g2_buf_4
xdrv1 d1 l1 vdda vss sg13g2_buf_4
xdrv0 d0 l0 vdda vss sg13g2_buf_4
xdrvn5 dn5 l5 vdda vss sg13g2_inv_4
xdrvn4 dn4 l4 vdda vss sg13g2_inv_4
xdrvn3 dn3 l3 vdda vss sg13g2_inv_4
xdrvn2 dn2 l2 vdda vss sg13g2_inv_4
xdrvn1 dn1 l1 vdda vss sg13g2_inv_4
xdrvn0 dn0 l0 vdda vss sg13g2_inv_4
cw_d5 d5 vss 50f
cw_d4 d4 vss 50f
cw_d3 d3 vss 50f
cw_d2 d2 vss 50f
cw_d1 d1 vss 50f
cw_d0 d0 vss 50f
cw_dn5 dn5 vss 50f
cw_dn4 dn4 vss 50f
cw_dn3 dn3 vss 50f
cw_dn2 dn2 vss 50f
cw_dn1 dn1 vss 50f
cw_dn0 dn0 vss 50f

* ---------------------------------------------------------------- input, 100 ohm per side at VCM
ecm  cm_s  0 vcm 0 1
vinp inp_s cm_s dc 0 ac 0.5
vinn inn_s cm_s dc 0 ac -0.5
xrinp inp_s inp rppd_100
xrinn inn_s inn rppd_100

* ---------------------------------------------------------------- slave
xfilter vdda vss inp inn outp outn vcm vbn d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_filter

* ---------------------------------------------------------------- output load
xcloadp outp 0 cap_cmim_1p
xcloadn outn 0 cap_cmim_1p
xrload  outp outn rppd_100k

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
* Without the mid-rail guesses, the shunt and the longer Newton limit, ngspice
* reaches the slave's operating point only by its transient fallback.
.option klu itl1=500 rshunt=1e12
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xfilter.xap)={vdd/2} v(xfilter.xan)={vdd/2}
.nodeset v(xfilter.vgap)={vdd/2} v(xfilter.vgan)={vdd/2}
.nodeset v(xfilter.oap)={vdd/2} v(xfilter.oan)={vdd/2}
.nodeset v(xfilter.xbp)={vdd/2} v(xfilter.xbn)={vdd/2}
.nodeset v(xfilter.vgbp)={vdd/2} v(xfilter.vgbn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xfilter.xoa.s1p)={vdd/2} v(xfilter.xoa.s1n)={vdd/2}
.nodeset v(xfilter.xoa.vsense)={vdd/2} v(xfilter.xoa.ntail)=0.2
.nodeset v(xfilter.xob.s1p)={vdd/2} v(xfilter.xob.s1n)={vdd/2}
.nodeset v(xfilter.xob.vsense)={vdd/2} v(xfilter.xob.ntail)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- operating point
op
let filter_ma = -i(vdda)*1e3
echo "filter_ma = $&filter_ma"

* ---------------------------------------------------------------- response
save v(outp) v(outn)
ac dec 200 10k 20meg
let hdiff = v(outp) - v(outn)
wrdata slave_ac.txt hdiff
.endc
.end
