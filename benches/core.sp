rctune core: master core DNL from the charge time, and plate lag at the compare edge
* ----------------------------------------------------------------------------
* core.sp  master core DNL and plate lag at VCOMP
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/rct_bias.spice
.include $ROOT/build/netlist/rct_iref.spice

* ---------------------------------------------------------------- timing
* One slot per code: the word changes at its start, the reset opens at rel.
* A slot lasts from shortest at code 0 to longest at code 63, because the
* charge time grows with the code. The longest charge (code 63 with SW1 high
* at slow_cold) takes 0.66 us on the schematic and 0.80 us on the extracted
* core, and code 0 about 0.35 us there.
* At slow_cold the series switches are nearly off when VINT reaches VCOMP,
* so the ramp bends there: against a 1 ns step, a 10 ns step moved single
* code steps by 0.03 LSB and a 5 ns step by 0.006 LSB. The step probe below
* shortens the steps near each crossing of VCOMP, so the ramps take up to
* 20 ns between: against 5 ns throughout, every charge time at slow_cold
* moved by 23 ps or less (0.003 LSB) and the run took 286 in place of 321 s.
.param shortest = 0.55u
.param longest  = 1u
.param rel  = 80n
.param edge = 1n
.param tmax = 20n

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vddt  vddt  0  {vdd}
vdl   vdl   0  {vdd}
ven   en    0  {vdd}
venb  enb   0  0

* ---------------------------------------------------------------- reference
xbias  vdda 0 vbn vcm ibt  rct_bias
xiref  vddt 0 ibt en enb vg vr1 vcomp vcas  rct_iref

* ---------------------------------------------------------------- word and SW1
* The word counts up from slot 1, and SW1 rises with slot 65. Slot 0 starts
* from the operating point and slot 65 from the last charge with SW1 low, so
* neither is measured: code 0 with SW1 high is taken from slot 129. The
* control block writes each source's waveform from the slots' controls, in
* which SW1 is a seventh bit above the word.
vc0   a0    0  pwl(0 0 1 0)
vc1   a1    0  pwl(0 0 1 0)
vc2   a2    0  pwl(0 0 1 0)
vc3   a3    0  pwl(0 0 1 0)
vc4   a4    0  pwl(0 0 1 0)
vc5   a5    0  pwl(0 0 1 0)
vc6   sw1   0  pwl(0 0 1 0)

* ---------------------------------------------------------------- select logic of rct_master
* Ideal gates stand in for the kit cells, which slow every Newton step and
* leave the operating point to source stepping.
bsw1n sw1n  0  v = {vdd} - v(sw1)
bbf   bf    0  v = v(sw1)
bbfn  bfn   0  v = {vdd} - v(sw1)
ban0  an0   0  v = {vdd} - v(a0)
ban1  an1   0  v = {vdd} - v(a1)
ban2  an2   0  v = {vdd} - v(a2)
ban3  an3   0  v = {vdd} - v(a3)
ban4  an4   0  v = {vdd} - v(a4)
ban5  an5   0  v = {vdd} - v(a5)
bb0   b0    0  v = v(a0) * v(sw1) / {vdd}
bb1   b1    0  v = v(a1) * v(sw1) / {vdd}
bb2   b2    0  v = v(a2) * v(sw1) / {vdd}
bb3   b3    0  v = v(a3) * v(sw1) / {vdd}
bb4   b4    0  v = v(a4) * v(sw1) / {vdd}
bb5   b5    0  v = v(a5) * v(sw1) / {vdd}
bbn0  bn0   0  v = {vdd} - v(b0)
bbn1  bn1   0  v = {vdd} - v(b1)
bbn2  bn2   0  v = {vdd} - v(b2)
bbn3  bn3   0  v = {vdd} - v(b3)
bbn4  bn4   0  v = {vdd} - v(b4)
bbn5  bn5   0  v = {vdd} - v(b5)

* ---------------------------------------------------------------- reset
* RSTI is held from the start of each slot to rel and closes again as soon as
* VINT passes VCOMP, so that the mirror never leaves saturation and every code
* starts from the same state. The flag holds on cflag until the next slot.
vwin  win    0  pwl(0 0 1 0)
sset  vdl    flag  vint vcomp  sflag
sclr  flag   0     win  0      swin
cflag flag   0  20f
brst  rst_s  0  v = max(v(flag), v(win))
rrst  rst_s  rsti  20k
crst  rsti   0  100f
.model sflag sw vt=0.02 vh=0.005 ron=1k roff=1e12
.model swin  sw vt={vdd/2} vh=0.1 ron=200k roff=1e12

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
* calibration runs, turns the charge time into capacitance.
* 160 fF keeps a calibration charge at code 0 inside its 0.55 us slot at
* the slow corners.
.param ccal_value = 160f
ccal  vint  0  0

* ---------------------------------------------------------------- DC start
* Without the nodesets and the 1 Tohm shunts, Newton misses the operating
* point at every corner and gmin stepping takes over.
.option itl1=500 rshunt=1e12
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35

.csparam shortest = {shortest}
.csparam longest = {longest}
.csparam rel = {rel}
.csparam edge = {edge}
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
let start = 0 * vector(nslot + 1)
let j = 0
while j < nslot
  let start[j + 1] = start[j] + shortest + (longest - shortest) * slot_word[j] / 63
  let j = j + 1
end
let tstop = start[nslot]
let tcal = start[4]

* Each control moves with a ramp of one edge at a slot's start, and the
* window is high for rel from each slot's start.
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
alter @vwin[pwl] = pw

* ---------------------------------------------------------------- sweep
* Vectors belong to the plot of their analysis, so the sweep's results are
* read back through its plot name after the calibration runs. A measure keeps
* seven digits, so every delay is measured as one interval (trig to targ)
* rather than as the difference of two absolute times.
tran 1n $&tstop 0 $&tmax
set sweep = $curplot
let bad = 0
let over = v(vint) - v(vcomp)

let delay = vector(nslot)
let k = 0
while k < nslot
  let t_from = start[k]
  let t_to = start[k + 1]
  let released = -1
  let crossed = -1
  let charge = -1
  meas tran released when v(rsti)=$&vhalf fall=1 td=$&t_from > /dev/null
  meas tran crossed when over=0 rise=1 td=$&t_from > /dev/null
  meas tran charge trig v(rsti) val=$&vhalf fall=1 td=$&t_from targ over val=0 rise=1 td=$&t_from > /dev/null
  if (released > t_from) & (crossed > released) & (crossed < t_to) & (abs(charge - crossed + released) < 1e-9)
    let delay[k] = charge
  else
    let bad = bad + 1
    echo "core: slot $&k gave no crossing in its own slot"
  end
  let k = k + 1
end

* ---------------------------------------------------------------- DNL
* Codes 0 to 63 with SW1 low are slots 1 to 64. With SW1 high, code 0 is
* slot 129 and codes 1 to 63 are slots 66 to 128.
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
let t_a = start[64]
let t_b = start[128]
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

* ---------------------------------------------------------------- calibration runs
* Codes 0 to 2 with SW1 low again, with half of ccal_value on VINT and then
* with all of it. The switch lag makes the charge time depend a little on the
* ramp rate (0.15 % of c_code_ff for each doubling of ccal at slow_cold), so
* the two slopes are extrapolated to no added capacitance.
set calplots = ( )
foreach value $&ccal_half $&ccal_value
  alter ccal = $value
  tran 1n $&tcal 0 $&tmax
  set calplots = ( $calplots $curplot )
  let bad = 0
  let over = v(vint) - v(vcomp)
  let shift = vector(3)
  let k = 1
  while k < 4
    let t_from = start[k]
    let t_to = start[k + 1]
    let released = -1
    let crossed = -1
    let charge = -1
    meas tran released when v(rsti)=$&vhalf fall=1 td=$&t_from > /dev/null
    meas tran crossed when over=0 rise=1 td=$&t_from > /dev/null
    meas tran charge trig v(rsti) val=$&vhalf fall=1 td=$&t_from targ over val=0 rise=1 td=$&t_from > /dev/null
    if (released > t_from) & (crossed > released) & (crossed < t_to) & (abs(charge - crossed + released) < 1e-9)
      let shift[k - 1] = charge - {$sweep}.delay[k]
    else
      let bad = bad + 1
      echo "core: calibration slot $&k with $value gave no crossing in its own slot"
    end
    let k = k + 1
  end
  if vecmin(shift) <= 0
    let bad = bad + 1
    echo "core: $value on VINT did not lengthen the charge"
  end
  let ff_per_s = $value / mean(shift) * 1e15
end
set half = $calplots[1]
set full = $calplots[2]

* ---------------------------------------------------------------- figures
let bad = {$sweep}.bad + {$half}.bad + {$full}.bad
if bad = 0
  let ff_per_s = 2 * {$half}.ff_per_s - {$full}.ff_per_s
  let lsb_ns = {$sweep}.avg_low * 1e9
  let c_code_ff = {$sweep}.avg_low * ff_per_s
  let c_zero_ff = {$sweep}.low[0] * ff_per_s
  let lag_a_mv = {$sweep}.lag_a * 1e3
  let lag_b_mv = {$sweep}.lag_b * 1e3
  let ronc_error_pct = ({$sweep}.lag_b - {$sweep}.lag_a) / (({$sweep}.vc_a + {$sweep}.vc_b) / 2) * 100
  echo "lsb_ns = $&lsb_ns"
  echo "c_code_ff = $&c_code_ff"
  echo "c_zero_ff = $&c_zero_ff"
  echo "lag_a_mv = $&lag_a_mv"
  echo "lag_b_mv = $&lag_b_mv"
  echo "ronc_error_pct = $&ronc_error_pct"
  let cal_ff_per_ns = ff_per_s * 1e-9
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
