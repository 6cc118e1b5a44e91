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

* ---------------------------------------------------------------- op-amp loads
* Each rct_opamp takes VBN on the gate of one 4u/1u device that feeds its
* own bias, with its drain near half the supply.
ehalf half 0 vdda 0 0.5
xaload half vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbload half vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- master load on IBT
* The PMOS diode of rct_iref behind its power-down switch, held on.
xmbs vbt vddt ibt  0    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbd vbt vbt  vddt vddt sg13_lv_pmos w=4u l=2u    ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
