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
save v(vdda) v(vcm) @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmt1.nsg13_lv_nmos[ids]
tran 5n 40u 0 10n

* ---------------------------------------------------------------- supply valid
* The ramp ends at exactly 1.08 V at the slow corners, so the crossing is
* taken 0.1 mV below it. A failed measure keeps the -1, here and below.
let t_valid = -1
meas tran t_valid when v(vdda) = 1.0799 rise = 1

* ---------------------------------------------------------------- VBN diode current
let ivbn = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let ibt = @n.xbias.xmt1.nsg13_lv_nmos[ids]
let ivbn_final = -1
let ibt_final = -1
meas tran ivbn_final avg ivbn from = 35u to = 40u
meas tran ibt_final avg ibt from = 35u to = 40u
let ivbn_error = abs(ivbn / (abs(ivbn_final) + 1e-15) - 1)
let ivbn_last = vecmax(time * (ivbn_error gt 0.01))

* ---------------------------------------------------------------- VCM against VDDA/2
let vcm_error = abs(2 * v(vcm) - v(vdda)) / (v(vdda) + 1e-6)
let vcm_last = vecmax(time * (vcm_error gt 0.01))

* ---------------------------------------------------------------- figures
* Settling is counted from the start of the supply ramp, which is earlier
* than the 1.08 V crossing at every corner, so the figure can only read
* high against the row. The crossing itself is printed. A current that is still moving
* in the averaging window, or a bias that never started, prints no time.
* A run that stopped short prints nothing, because avg then returns 0.
let t_end = vecmax(time)
let complete = (t_end gt 39.99u) and (t_valid gt 0)
if complete
  let valid_us = t_valid * 1e6
  echo "supply_valid_us = $&valid_us"
end
if complete and (ivbn_final gt 0)
  let ivbn_ua = ivbn_final * 1e6
  echo "ivbn_ua = $&ivbn_ua"
end
if complete and (ibt_final gt 0)
  let ibt_ua = ibt_final * 1e6
  echo "ibt_ua = $&ibt_ua"
end
if complete and (ivbn_final gt 1e-6) and (ivbn_last lt 35u)
  let settle = ivbn_last * 1e6
  echo "settle_us = $&settle"
end
if complete and (vcm_last lt 35u)
  let vcm_settle = vcm_last * 1e6
  echo "vcm_settle_us = $&vcm_settle"
end
.endc
.end
