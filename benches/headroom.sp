rctune headroom: master switch resistance and op-amp tail headroom
* ----------------------------------------------------------------------------
* headroom.sp  switch resistance and tail headroom at mid-rail
* ----------------------------------------------------------------------------

.include $ROOT/spice/rct_filter.spice

* ---------------------------------------------------------------- master series switch
* One unit's series switch with its gate on the supply, as in rct_tunecore.
* Both ends follow vsws and the drain sits 1 mV above the source.
vswg swg 0 {vdd}
vsws sws 0 dc 0
esw  swx 0 sws 0 1
vswd swd swx dc 1m
xsw  swd swg sws 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- slave bank switch
* One unit's transmission gate, as in rct_fbank and the Miller banks, on.
* Both ends follow vbks and the drain sits 1 mV above the source.
vbks bks 0 dc 0
ebk  bkx 0 bks 0 1
vbkd bkd bkx dc 1m
xbkn bkd swg bks 0    sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xbkp bkd 0   bks vdda sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u

* ---------------------------------------------------------------- master bank unit
vcu cu 0 dc 0 ac 1
xcu cu 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1

* ---------------------------------------------------------------- filter supply and bias
vdda vdda 0 {vdd}
xbias vdda 0 vbn vcm ibt rct_bias
ribt vdda ibt 100k

* ---------------------------------------------------------------- slave word 0
xd5 d5 0 vdda 0 sg13g2_buf_1
xd4 d4 0 vdda 0 sg13g2_buf_1
xd3 d3 0 vdda 0 sg13g2_buf_1
xd2 d2 0 vdda 0 sg13g2_buf_1
xd1 d1 0 vdda 0 sg13g2_buf_1
xd0 d0 0 vdda 0 sg13g2_buf_1
xdn5 dn5 0 vdda 0 sg13g2_inv_1
xdn4 dn4 0 vdda 0 sg13g2_inv_1
xdn3 dn3 0 vdda 0 sg13g2_inv_1
xdn2 dn2 0 vdda 0 sg13g2_inv_1
xdn1 dn1 0 vdda 0 sg13g2_inv_1
xdn0 dn0 0 vdda 0 sg13g2_inv_1

* ---------------------------------------------------------------- source at VCM, load
* vcmoff moves the source's common mode away from VCM for the sweep.
esrc  srcx 0 vcm 0 1
vcmoff src srcx dc 0
rsrcp src inp 100
rsrcn src inn 100
cloadp outp 0 1p
cloadn outn 0 1p
rload  outp outn 100k

* ---------------------------------------------------------------- filter
xf vdda 0 inp inn outp outn vcm vbn d5 d4 d3 d2 d1 d0
+ dn5 dn4 dn3 dn2 dn1 dn0 rct_filter

* ---------------------------------------------------------------- DC start
* loop's guesses, Newton limit and shunt for the slave's operating point
.option itl1=500 rshunt=1e12
.nodeset v(vbn)=0.35 v(vcm)={vdd/2} v(src)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(xf.xap)={vdd/2} v(xf.xan)={vdd/2} v(xf.vgap)={vdd/2} v(xf.vgan)={vdd/2}
.nodeset v(xf.oap)={vdd/2} v(xf.oan)={vdd/2} v(xf.xbp)={vdd/2} v(xf.xbn)={vdd/2}
.nodeset v(xf.vgbp)={vdd/2} v(xf.vgbn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xf.xoa.s1p)={vdd/2} v(xf.xoa.s1n)={vdd/2} v(xf.xoa.vsense)={vdd/2} v(xf.xoa.ntail)=0.2
.nodeset v(xf.xob.s1p)={vdd/2} v(xf.xob.s1n)={vdd/2} v(xf.xob.vsense)={vdd/2} v(xf.xob.ntail)=0.2

.csparam supply = {vdd}

.control
set num_threads=1

* A failed Newton, gmin and source stepping must stop the run, so ngspice's
* transient operating point is switched off.
optran 1 1 1 0 0 0

save v(swg) v(vdda) v(vcm) v(xf.vgap) v(xf.vgbp) i(vswd) i(vcu) v(bks) i(vbkd)
+ @n.xf.xoa.xmt.nsg13_lv_nmos[vds] @n.xf.xoa.xmt.nsg13_lv_nmos[vdss]
+ @n.xf.xob.xmt.nsg13_lv_nmos[vds] @n.xf.xob.xmt.nsg13_lv_nmos[vdss]
+ @n.xf.xoa.xmkp.nsg13_lv_nmos[vds] @n.xf.xoa.xmkp.nsg13_lv_nmos[vdss]
+ @n.xf.xob.xmkp.nsg13_lv_nmos[vds] @n.xf.xob.xmkp.nsg13_lv_nmos[vdss]

* ---------------------------------------------------------------- unit capacitance at 1 MHz
ac lin 1 1meg 1meg
let unit_ff = abs(i(vcu)) / (2 * pi * 1e6) * 1e15
set unit_ff = "$&unit_ff"
echo "unit_ff = $&unit_ff"

* ---------------------------------------------------------------- switch resistance, 0 to 0.7 V
* A failed measure keeps its old value, so each starts where no result can.
dc vsws 0 0.7 0.01
let ron_kohm = 1m / abs(i(vswd)) / 1e3
let ronc_ns = ron_kohm * $unit_ff * 1e-3
let vhalf = v(swg)[0] / 2
let ron_zero_kohm = ron_kohm[0]
let ron_mid_kohm = -1
let ron_end_kohm = -1
let ronc_mid_ns = -1
let ronc_max_ns = vecmax(ronc_ns)
let ronc_1ns_v = -1
meas dc ron_mid_kohm find ron_kohm at=vhalf
meas dc ron_end_kohm find ron_kohm at=0.7
meas dc ronc_mid_ns find ronc_ns at=vhalf
meas dc ronc_1ns_v when ronc_ns=1 cross=1
let points = length(ron_kohm)
if (points = 71) and (ron_mid_kohm gt 0) and (ron_end_kohm gt 0) and (ronc_mid_ns gt 0)
  echo "ron_zero_kohm = $&ron_zero_kohm"
  echo "ron_mid_kohm = $&ron_mid_kohm"
  echo "ron_end_kohm = $&ron_end_kohm"
  echo "ronc_mid_ns = $&ronc_mid_ns"
  echo "ronc_max_ns = $&ronc_max_ns"
end

* the level where Ron C reaches 1 ns, where it does below 0.7 V
if (points = 71) and (ronc_1ns_v gt 0)
  echo "ronc_1ns_v = $&ronc_1ns_v"
end

* ---------------------------------------------------------------- bank switch resistance, 0 V to VDDA
* The gate's worst level over the whole supply bounds a unit's Ron C over
* any signal swing.
dc vbks 0 $&supply 0.01
let bank_ron_kohm = 1m / abs(i(vbkd)) / 1e3
let bank_ronc = bank_ron_kohm * $unit_ff * 1e-3
let bank_ronc_max_ns = vecmax(bank_ronc)
let bank_worst = 0
let k = 0
while k < length(bank_ronc)
  if bank_ronc[k] = bank_ronc_max_ns
    let bank_worst = v(bks)[k]
  end
  let k = k + 1
end
echo "bank_ronc_max_ns = $&bank_ronc_max_ns"
echo "bank_ronc_max_v = $&bank_worst"

* ---------------------------------------------------------------- tail and pair headroom, source common mode swept
* The pair is a self-cascode whose lower device runs in triode by design, so
* the upper device (XMKP) holds the pair's margin.
dc vcmoff -0.1 0.1 0.01
let tail_a = @n.xf.xoa.xmt.nsg13_lv_nmos[vds] - @n.xf.xoa.xmt.nsg13_lv_nmos[vdss]
let tail_b = @n.xf.xob.xmt.nsg13_lv_nmos[vds] - @n.xf.xob.xmt.nsg13_lv_nmos[vdss]
let pair_a = @n.xf.xoa.xmkp.nsg13_lv_nmos[vds] - @n.xf.xoa.xmkp.nsg13_lv_nmos[vdss]
let pair_b = @n.xf.xob.xmkp.nsg13_lv_nmos[vds] - @n.xf.xob.xmkp.nsg13_lv_nmos[vdss]
let vds_a = @n.xf.xoa.xmt.nsg13_lv_nmos[vds]
let vds_b = @n.xf.xob.xmt.nsg13_lv_nmos[vds]
let vdss_a = @n.xf.xoa.xmt.nsg13_lv_nmos[vdss]
let vdss_b = @n.xf.xob.xmt.nsg13_lv_nmos[vdss]
let vin_a = v(xf.vgap)
let vin_b = v(xf.vgbp)

* the filter's own operating point is the sweep's middle point, offset 0
let mid = 10
let points = length(tail_a)
if points = 21
  let vcm_v = v(vcm)[mid]
  let opamp_a_in_v = vin_a[mid]
  let opamp_b_in_v = vin_b[mid]
  let tail_vds_a_mv = vds_a[mid] * 1e3
  let tail_vds_b_mv = vds_b[mid] * 1e3
  let tail_vdsat_a_mv = vdss_a[mid] * 1e3
  let tail_vdsat_b_mv = vdss_b[mid] * 1e3
  let tail_margin_a_mv = tail_a[mid] * 1e3
  let tail_margin_b_mv = tail_b[mid] * 1e3
  let pair_margin_a_mv = pair_a[mid] * 1e3
  let pair_margin_b_mv = pair_b[mid] * 1e3
  let tail_margin_min_mv = min(vecmin(tail_a), vecmin(tail_b)) * 1e3
  let pair_margin_min_mv = min(vecmin(pair_a), vecmin(pair_b)) * 1e3
  echo "vcm_v = $&vcm_v"
  echo "opamp_a_in_v = $&opamp_a_in_v"
  echo "opamp_b_in_v = $&opamp_b_in_v"
  echo "tail_vds_a_mv = $&tail_vds_a_mv"
  echo "tail_vds_b_mv = $&tail_vds_b_mv"
  echo "tail_vdsat_a_mv = $&tail_vdsat_a_mv"
  echo "tail_vdsat_b_mv = $&tail_vdsat_b_mv"
  echo "tail_margin_a_mv = $&tail_margin_a_mv"
  echo "tail_margin_b_mv = $&tail_margin_b_mv"
  echo "pair_margin_a_mv = $&pair_margin_a_mv"
  echo "pair_margin_b_mv = $&pair_margin_b_mv"
  echo "tail_margin_min_mv = $&tail_margin_min_mv"
  echo "pair_margin_min_mv = $&pair_margin_min_mv"
end
.endc
.end
