rctune bias: constant-gm bias start-up from the supply ramp
* ----------------------------------------------------------------------------
* bias.sp  bias start-up and VCM settling
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* The calib bench's ramp, 0 to vdd in 2 us on both supplies.
.param t_ramp = 2u
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddt vddt 0 pwl(0 0 {t_ramp} {vdd})

* ---------------------------------------------------------------- bias cell
xbias vdda 0 vbn vcm ibt rct_bias

* ---------------------------------------------------------------- slave load on VBN and VCM
* The two op-amps take VBN in their own biquads, at word 32. The inputs go
* to VCM through the driver's 100 ohm, and the outputs carry the next stage.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/rct_filter.spice
xd5  d5  vdda vdda 0 sg13g2_buf_1
xd4  d4  0    vdda 0 sg13g2_buf_1
xd3  d3  0    vdda 0 sg13g2_buf_1
xd2  d2  0    vdda 0 sg13g2_buf_1
xd1  d1  0    vdda 0 sg13g2_buf_1
xd0  d0  0    vdda 0 sg13g2_buf_1
xdn5 dn5 vdda vdda 0 sg13g2_inv_1
xdn4 dn4 0    vdda 0 sg13g2_inv_1
xdn3 dn3 0    vdda 0 sg13g2_inv_1
xdn2 dn2 0    vdda 0 sg13g2_inv_1
xdn1 dn1 0    vdda 0 sg13g2_inv_1
xdn0 dn0 0    vdda 0 sg13g2_inv_1
xrinp vcm inp 0 rppd w=2.6u l=1u b=0 m=1
xrinn vcm inn 0 rppd w=2.6u l=1u b=0 m=1
xfilter vdda 0 inp inn outp outn vcm vbn d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_filter
xcloadp outp 0 cap_cmim w=25.6u l=25.6u m=1
xcloadn outn 0 cap_cmim w=25.6u l=25.6u m=1

* ---------------------------------------------------------------- master load on IBT
* rct_iref enabled from the start. Its OTA's tail diode is the only load on
* IBT, so the master core that closes its loop is left out.
ven  en  0 pwl(0 0 {t_ramp} {vdd})
venb enb 0 0
xiref vddt 0 ibt en enb vg vr1 vcomp vcas rct_iref

.option klu itl1=500 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Seventeen digits carry every double unchanged into the post script.
set numdgt=16
save v(vdda) v(vcm) @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmt1.nsg13_lv_nmos[ids]
tran 5n 40u 0 10n

* bias_post.py takes the settling times and currents from bias_tran.txt.
let ivbn = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let ibt = @n.xbias.xmt1.nsg13_lv_nmos[ids]
wrdata bias_tran.txt v(vdda) v(vcm) ivbn ibt
.endc
.end
