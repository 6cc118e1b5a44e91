rctune core: master core DNL from the charge time, and plate lag at the compare edge
* ----------------------------------------------------------------------------
* core.sp  master core DNL and plate lag at VCOMP
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/rct_bias.spice
.include $ROOT/build/netlist/rct_iref.spice
.include $ROOT/build/netlist/rct_comp.spice

* ---------------------------------------------------------------- timing
* One slot per code. The clock rises at a slot's start, so the comparator
* closes the reset while the word changes, and falls after rel, which
* releases VINT. The clock then stays low for a time that grows linearly from
* open_zero at code 0 to open_full at code 63. The slowest charges are at
* slow_hot (0.34 us at code 0 with SW1 high, 0.79 us at code 63 with SW1
* low), which leaves them about 5 % of margin before the next rising edge, so
* VINT overshoots VCOMP only briefly and by a similar amount at every code.
* A calibration run adds cal_open to every slot.
* At slow_cold the series switches are nearly off when VINT reaches VCOMP,
* so the ramp bends there: against a 1 ns step, a 10 ns step moved single
* code steps by 0.03 LSB and a 5 ns step by 0.006 LSB. The step probe below
* shortens the steps near each crossing of VCOMP, so the ramps take up to
* 20 ns between: against 5 ns throughout, every charge time at slow_cold
* moved by 23 ps or less (0.003 LSB).
.param rel       = 80n
.param edge      = 0.3n
.param open_zero = 375n
.param open_full = 830n
.param cal_open  = 100n
.param tmax      = 20n

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vddt  vddt  0  {vdd}
vpd   pd    0  0
vsw2  sw2   0  0

* ---------------------------------------------------------------- enables
xen   en    pd   vddt 0  sg13g2_inv_1
xenb  enb   en   vddt 0  sg13g2_inv_1
xsw2n sw2n  sw2  vddt 0  sg13g2_inv_1

* ---------------------------------------------------------------- reference
xbias  vdda 0 vbn vcm ibt  rct_bias
xiref  vddt 0 ibt en enb vg vr1 vcomp vcas  rct_iref

* ---------------------------------------------------------------- word and SW1
* The word counts up from slot 1, and SW1 rises with slot 65. Slot 0 starts
* from the operating point and slot 65 from the last charge with SW1 low, so
* neither is measured: code 0 with SW1 high is taken from slot 129. The
* control block writes each source's waveform from the slots' controls, in
* which SW1 is a seventh bit above the word. Each source drives its pin
* through 100 ohm with edges of 0.3 ns.
vc0   m0_s  0  pwl(0 0 1 0)
vc1   m1_s  0  pwl(0 0 1 0)
vc2   m2_s  0  pwl(0 0 1 0)
vc3   m3_s  0  pwl(0 0 1 0)
vc4   m4_s  0  pwl(0 0 1 0)
vc5   m5_s  0  pwl(0 0 1 0)
vc6   sw1_s 0  pwl(0 0 1 0)
rm0   m0_s  m0    100
rm1   m1_s  m1    100
rm2   m2_s  m2    100
rm3   m3_s  m3    100
rm4   m4_s  m4    100
rm5   m5_s  m5    100
rsw1  sw1_s sw1   100

* ---------------------------------------------------------------- select logic of rct_master
xsw1n sw1n  sw1      vddt 0  sg13g2_inv_1
xbf   bf    sw1      vddt 0  sg13g2_buf_4
xbfn  bfn   sw1      vddt 0  sg13g2_inv_4

xa0   a0    m0       vddt 0  sg13g2_buf_4
xa1   a1    m1       vddt 0  sg13g2_buf_4
xa2   a2    m2       vddt 0  sg13g2_buf_4
xa3   a3    m3       vddt 0  sg13g2_buf_4
xa4   a4    m4       vddt 0  sg13g2_buf_4
xa5   a5    m5       vddt 0  sg13g2_buf_4
xan0  an0   m0       vddt 0  sg13g2_inv_4
xan1  an1   m1       vddt 0  sg13g2_inv_4
xan2  an2   m2       vddt 0  sg13g2_inv_4
xan3  an3   m3       vddt 0  sg13g2_inv_4
xan4  an4   m4       vddt 0  sg13g2_inv_4
xan5  an5   m5       vddt 0  sg13g2_inv_4

xbs0  bs0   m0 sw1   vddt 0  sg13g2_nand2_1
xb0   b0    bs0      vddt 0  sg13g2_inv_4
xbn0  bn0   bs0      vddt 0  sg13g2_buf_4
xbs1  bs1   m1 sw1   vddt 0  sg13g2_nand2_1
xb1   b1    bs1      vddt 0  sg13g2_inv_4
xbn1  bn1   bs1      vddt 0  sg13g2_buf_4
xbs2  bs2   m2 sw1   vddt 0  sg13g2_nand2_1
xb2   b2    bs2      vddt 0  sg13g2_inv_4
xbn2  bn2   bs2      vddt 0  sg13g2_buf_4
xbs3  bs3   m3 sw1   vddt 0  sg13g2_nand2_1
xb3   b3    bs3      vddt 0  sg13g2_inv_4
xbn3  bn3   bs3      vddt 0  sg13g2_buf_4
xbs4  bs4   m4 sw1   vddt 0  sg13g2_nand2_1
xb4   b4    bs4      vddt 0  sg13g2_inv_4
xbn4  bn4   bs4      vddt 0  sg13g2_buf_4
xbs5  bs5   m5 sw1   vddt 0  sg13g2_nand2_1
xb5   b5    bs5      vddt 0  sg13g2_inv_4
xbn5  bn5   bs5      vddt 0  sg13g2_buf_4

* ---------------------------------------------------------------- comparator clock
* The clock drives the master's pin CLKD like the word, and the master's
* clock gate makes CLKC.
vclk    clk_s 0  pwl(0 0 1 0)
rclk    clk_s clkd  100
cw_clkd clkd  0  20f
xclk    clkc  clkd en   vddt 0  sg13g2_and2_1

* ---------------------------------------------------------------- comparator and reset
* RSTI comes from rct_comp as in the master: the comparator decides on each
* rising edge of CLKC and holds VINT reset until CLKC falls.
xcomp vddt 0 vint vcomp clkc sw2 sw2n pd out rsti  rct_comp
xcmp  cmp   out      vddt 0  sg13g2_buf_2

* ---------------------------------------------------------------- step probe
* An ideal switch that no node of the circuit sees, controlled by 30 times
* VINT - VCOMP. ngspice limits the step as a switch's control nears its
* threshold (by 0.75 of the gap plus 50 mV, here 1.7 mV of VINT), so the
* time points close in on each crossing that the delays are read from.
bprobe probe 0 v = 30 * (v(vint) - v(vcomp))
sprobe pa 0 probe 0 sprobe
rpa    pa 0 1meg
.model sprobe sw vt=0 vh=0 ron=1k roff=1e12

* ---------------------------------------------------------------- core
xdut  vddt 0 vg vcas vr1 vcomp vint rsti sw1 sw1n
+     a0 a1 a2 a3 a4 a5 an0 an1 an2 an3 an4 an5
+     b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
+     bf bfn  rct_tunecore

* ---------------------------------------------------------------- calibration
* An ideal capacitor on VINT, zero in the sweep and set by alter in the
* calibration runs, turns the charge time into capacitance. 160 fF adds
* about 90 ns to a charge at slow_cold, which cal_open covers.
.param ccal_value = 160f
ccal  vint  0  0

* ---------------------------------------------------------------- DC start
* Without the nodesets and the 1 Tohm shunts, Newton misses the operating
* point at every corner. With the kit cells it still ends in gmin stepping
* (about 850 iterations). The clock is high at the start, so RSTI holds VINT
* reset, and the latches are set to the states that the operating point
* settles in. KLU gives the same charge times as SPARSE to 10 ps and saves
* about a tenth of the run.
.option itl1=500 rshunt=1e12 klu
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35
.nodeset v(en)={vdd} v(enb)=0 v(sw2n)={vdd} v(clkd)={vdd} v(clkc)={vdd}
.nodeset v(m0)=0 v(m1)=0 v(m2)=0 v(m3)=0 v(m4)=0 v(m5)=0 v(sw1)=0 v(sw1n)={vdd} v(bf)=0 v(bfn)={vdd}
.nodeset v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(a4)=0 v(a5)=0
.nodeset v(an0)={vdd} v(an1)={vdd} v(an2)={vdd} v(an3)={vdd} v(an4)={vdd} v(an5)={vdd}
.nodeset v(bs0)={vdd} v(bs1)={vdd} v(bs2)={vdd} v(bs3)={vdd} v(bs4)={vdd} v(bs5)={vdd}
.nodeset v(b0)=0 v(b1)=0 v(b2)=0 v(b3)=0 v(b4)=0 v(b5)=0
.nodeset v(bn0)={vdd} v(bn1)={vdd} v(bn2)={vdd} v(bn3)={vdd} v(bn4)={vdd} v(bn5)={vdd}
.nodeset v(xa0.net1)={vdd} v(xa1.net1)={vdd} v(xa2.net1)={vdd} v(xa3.net1)={vdd} v(xa4.net1)={vdd} v(xa5.net1)={vdd} v(xbf.net1)={vdd}
.nodeset v(xbn0.net1)=0 v(xbn1.net1)=0 v(xbn2.net1)=0 v(xbn3.net1)=0 v(xbn4.net1)=0 v(xbn5.net1)=0
.nodeset v(rsti)={vdd} v(vint)=0 v(xcomp.dp)=0 v(xcomp.dn)=0 v(xcomp.qa)={vdd} v(xcomp.qb)=0 v(out)={vdd} v(xcomp.outb)=0 v(cmp)={vdd}

.csparam rel = {rel}
.csparam edge = {edge}
.csparam open_zero = {open_zero}
.csparam open_full = {open_full}
.csparam cal_open = {cal_open}
.csparam tmax = {tmax}
.csparam supply = {vdd}
.csparam ccal_value = {ccal_value}
.csparam ccal_half = {ccal_value / 2}

.control
set num_threads=1

* The operating point must converge by itself, so the transient fallback is
* switched off and a failed point ends the run with an error.
optran 1 1 1 0 1u 0

save v(vint) v(vcomp) v(rsti) v(xdut.xa0_1) v(xdut.xb0_1)
let nslot = 130
let vhalf = supply / 2

* ---------------------------------------------------------------- slots
let slot_word = 0 * vector(nslot)
let j = 1
while j < nslot
  let slot_word[j] = j - 1 - 64 * floor((j - 1) / 64)
  let j = j + 1
end
let controls = slot_word + 64 * (vector(nslot) ge 65)
let open = open_zero + (open_full - open_zero) * slot_word / 63

* ---------------------------------------------------------------- runs
* The sweep runs every slot with nothing on VINT. The calibration runs repeat
* codes 0 to 2 with SW1 low, with half of ccal_value on VINT and then with all
* of it. The switch lag makes the charge time depend a little on the ramp
* rate (0.15 % of c_code_ff for each doubling of ccal at slow_cold), so the
* two slopes are extrapolated to no added capacitance.
* Vectors belong to the plot of their analysis, so each run's schedule is
* made in the const plot, and the results are read back through the plot
* names. A measure keeps seven digits, so every delay is measured as one
* interval (trig to targ) rather than as the difference of two absolute
* times.
set runs = ( )
foreach value 0 $&ccal_half $&ccal_value
  setplot const
  let added = cal_open * $value / ccal_value
  let start = 0 * vector(nslot + 1)
  let j = 0
  while j < nslot
    let start[j + 1] = start[j] + rel + open[j] + added
    let j = j + 1
  end
  if added = 0
    let tstop = start[nslot]
    let nmeas = nslot
  else
    let tstop = start[4]
    let nmeas = 4
  end

  * Each control moves with a ramp of one edge at a slot's start, and the
  * clock is high for rel from each slot's start.
  let npts = 2 + 4 * (nslot - 1)
  foreach bit 0 1 2 3 4 5 6
    let level = supply * (floor(controls / 2^$bit) - 2 * floor(controls / 2^($bit + 1)))
    let pw = 0 * vector(npts)
    let pw[1] = level[0]
    let j = 1
    while j < nslot
      let pw[4 * j - 2] = start[j]
      let pw[4 * j - 1] = level[j - 1]
      let pw[4 * j] = start[j] + edge
      let pw[4 * j + 1] = level[j]
      let j = j + 1
    end
    alter vc$bit pwl = pw
  end
  let pw = 0 * vector(6 + 8 * (nslot - 1))
  let pw[1] = supply
  let pw[2] = rel
  let pw[3] = supply
  let pw[4] = rel + edge
  let j = 1
  while j < nslot
    let pw[8 * j - 2] = start[j]
    let pw[8 * j] = start[j] + edge
    let pw[8 * j + 1] = supply
    let pw[8 * j + 2] = start[j] + rel
    let pw[8 * j + 3] = supply
    let pw[8 * j + 4] = start[j] + rel + edge
    let j = j + 1
  end
  alter @vclk[pwl] = pw
  alter ccal = $value

  tran 1n $&tstop 0 $&tmax
  set runs = ( $runs $curplot )
  let bad = 0
  let over = v(vint) - v(vcomp)
  if added = 0
    let t_a = start[64] + rel
    let t_b = start[128] + rel
  end

  * The word changes just before the reset closes, so its kick can take VINT
  * across VCOMP once more at the slot's start. The crossing is therefore
  * sought from the release on.
  let delay = vector(nmeas)
  let k = 0
  while k < nmeas
    let t_from = start[k]
    let t_to = start[k + 1]
    let released = -1
    let crossed = -1
    let charge = -1
    meas tran released when v(rsti)=$&vhalf fall=1 td=$&t_from > /dev/null
    if released > t_from
      meas tran crossed when over=0 rise=1 td=$&released > /dev/null
      meas tran charge trig v(rsti) val=$&vhalf fall=1 td=$&t_from targ over val=0 rise=1 td=$&released > /dev/null
    end
    if (released > t_from) & (crossed > released) & (crossed < t_to) & (abs(charge - crossed + released) < 1e-9)
      let delay[k] = charge
    else
      let bad = bad + 1
      echo "core: slot $&k with $value on VINT gave no crossing in its own slot"
    end
    let k = k + 1
  end
end
set sweep = $runs[1]
set half = $runs[2]
set full = $runs[3]

* ---------------------------------------------------------------- DNL
* Codes 0 to 63 with SW1 low are slots 1 to 64. With SW1 high, code 0 is
* slot 129 and codes 1 to 63 are slots 66 to 128.
setplot $sweep
let low = delay[1,64]
let high = vector(64)
let high[0] = delay[129]
let j = 1
while j < 64
  let high[j] = delay[j + 65]
  let j = j + 1
end

* core_post.py takes the DNL of both sets from core_delay.txt, which the
* figures below write.
let avg_low = (low[63] - low[0]) / 63

* ---------------------------------------------------------------- plate lag at code 63
* The bit 0 units are the only ones whose plates keep their names through
* extraction, because every other bit has several interchangeable units.
let lag_a_v = v(vint) - v(xdut.xa0_1)
let lag_b_v = v(vint) - v(xdut.xb0_1)
let lag_a = -999
let lag_b = -999
let vc_a = -1
let vc_b = -1
meas tran lag_a find lag_a_v when over=0 rise=1 td=$&t_a > /dev/null
meas tran lag_b find lag_b_v when over=0 rise=1 td=$&t_b > /dev/null
meas tran vc_a find v(vcomp) when over=0 rise=1 td=$&t_a > /dev/null
meas tran vc_b find v(vcomp) when over=0 rise=1 td=$&t_b > /dev/null
if (lag_a < -1) | (lag_b < -1) | (vc_a < 0) | (vc_b < 0)
  let bad = bad + 1
  echo "core: no plate lag at code 63"
end

* ---------------------------------------------------------------- calibration
let bad = bad + {$half}.bad + {$full}.bad
let ff_per_s = 0
if bad = 0
  let shift_half = {$half}.delay[1,3] - delay[1,3]
  let shift_full = {$full}.delay[1,3] - delay[1,3]
  if (vecmin(shift_half) <= 0) | (vecmin(shift_full) <= 0)
    let bad = bad + 1
    echo "core: ccal on VINT did not lengthen the charge"
  else
    let ff_per_s = 2 * ccal_half / mean(shift_half) * 1e15 - ccal_value / mean(shift_full) * 1e15
  end
end

* ---------------------------------------------------------------- figures
if bad = 0
  let lsb_ns = avg_low * 1e9
  let c_code_ff = avg_low * ff_per_s
  let c_zero_ff = low[0] * ff_per_s
  let lag_a_mv = lag_a * 1e3
  let lag_b_mv = lag_b * 1e3
  let ronc_error_pct = (lag_b - lag_a) / ((vc_a + vc_b) / 2) * 100
  let cal_ff_per_ns = ff_per_s * 1e-9
  echo "lsb_ns = $&lsb_ns"
  echo "c_code_ff = $&c_code_ff"
  echo "c_zero_ff = $&c_zero_ff"
  echo "lag_a_mv = $&lag_a_mv"
  echo "lag_b_mv = $&lag_b_mv"
  echo "ronc_error_pct = $&ronc_error_pct"
  echo "cal_ff_per_ns = $&cal_ff_per_ns"

  * per-code charge times for the model, in a plot of their own
  setplot new
  let code = vector(64)
  let delay_low = {$sweep}.low
  let delay_high = {$sweep}.high
  set wr_singlescale
  set wr_vecnames
  wrdata core_delay.txt code delay_low delay_high
end
.endc
.end
