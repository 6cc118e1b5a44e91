rctune model mirror: master mirror currents and VINT leakage at VCOMP
* ----------------------------------------------------------------------------
* mirror.sp  mirror currents and VINT leakage at the compare level
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------- supplies
vdda  vdda  0  {vdd}
vddt  vddt  0  {vdd}
ven   en    0  {vdd}
venb  enb   0  0

* ---------------------------------------------------------------- reference
xbias  vdda 0 vbn vcm ibt  rct_bias
xiref  vddt 0 ibt en enb vg vr1 vcomp vcas  rct_iref

* ---------------------------------------------------------------- controls
* Code 32 with the reset open. SW1 and the bank B selects are moved by alter.
* With SW1 low every bank B unit is grounded, as the master's select logic
* grounds it (BN is the NAND of the bit and SW1).
vrst  rsti  0  0
vsw1  sw1   0  0
vsw1n sw1n  0  {vdd}
vbf   bf    0  0
vbfn  bfn   0  {vdd}
va0   a0    0  0
va1   a1    0  0
va2   a2    0  0
va3   a3    0  0
va4   a4    0  0
va5   a5    0  {vdd}
van0  an0   0  {vdd}
van1  an1   0  {vdd}
van2  an2   0  {vdd}
van3  an3   0  {vdd}
van4  an4   0  {vdd}
van5  an5   0  0
vb0   b0    0  0
vb1   b1    0  0
vb2   b2    0  0
vb3   b3    0  0
vb4   b4    0  0
vb5   b5    0  0
vbn0  bn0   0  {vdd}
vbn1  bn1   0  {vdd}
vbn2  bn2   0  {vdd}
vbn3  bn3   0  {vdd}
vbn4  bn4   0  {vdd}
vbn5  bn5   0  {vdd}

* ---------------------------------------------------------------- core
xdut  vddt 0 vg vcas vr1 vcomp vint rsti sw1 sw1n
+     a0 a1 a2 a3 a4 a5 an0 an1 an2 an3 an4 an5
+     b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
+     bf bfn  rct_tunecore

* ---------------------------------------------------------------- VINT hold
* vhold holds VINT through about 1 kohm of rppd. The control block trims
* vhold until VINT sits at the level it needs, so the current into vsense
* is the one that charges the banks at the moment of comparison. The current
* is read at VINT's end of the resistor because rppd leaks about 2 pA to the
* substrate there, which is not VINT's own leakage.
vhold  hold    0     dc {vdd*25/54}
xrhold hold    sense 0  rppd w=1u l=4u b=0 m=1
vsense vint    sense 0

.option itl1=500 rshunt=1e12
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35

.csparam supply = {vdd}

.control
set num_threads=1
optran 1 1 1 0 1u 0

* ---------------------------------------------------------------- mirror on, SW1 low
* One trim of vhold brings VINT to VCOMP within a few uV, because the
* mirror's output resistance is far above that of the hold path.
op
repeat 1
  let next = v(hold) + v(vcomp) - v(vint)
  alter vhold dc = $&next
  op
end
let i_net = i(vsense)
let vc = v(vcomp)
let held = v(vint)
set on_low = $curplot

* ---------------------------------------------------------------- mirror on, SW1 high
alter vsw1 dc = $&supply
alter vsw1n dc = 0
alter vbf dc = $&supply
alter vbfn dc = 0
alter vb5 dc = $&supply
alter vbn5 dc = 0
op
repeat 1
  let next = v(hold) + v(vcomp) - v(vint)
  alter vhold dc = $&next
  op
end
let i_net = i(vsense)
let vc = v(vcomp)
let held = v(vint)
set on_high = $curplot

* ---------------------------------------------------------------- mirror off, SW1 high
* Powering the reference down pulls VG to VDDT, so both legs are off and
* what vhold still carries is the leakage off VINT, held at the level that
* VCOMP had with the mirror on.
alter ven dc = 0
alter venb dc = $&supply
op
repeat 1
  let next = v(hold) + {$on_low}.vc - v(vint)
  alter vhold dc = $&next
  op
end
let i_net = i(vsense)
let held = v(vint)
let gate = v(vg)
set off_high = $curplot

* ---------------------------------------------------------------- mirror off, SW1 low
* Every select goes back to its first value.
alter vsw1 dc = 0
alter vsw1n dc = $&supply
alter vbf dc = 0
alter vbfn dc = $&supply
alter vb5 dc = 0
alter vbn5 dc = $&supply
op
repeat 1
  let next = v(hold) + {$on_low}.vc - v(vint)
  alter vhold dc = $&next
  op
end
let i_net = i(vsense)
let held = v(vint)
let gate = v(vg)
set off_low = $curplot

* ---------------------------------------------------------------- checks
* The alter passes its level with six digits, so the held level is checked
* to 10 uV. A failed check ends the run with a nonzero exit.
let bad = 0
let i_low = {$on_low}.i_net
let i_high = {$on_high}.i_net
let vc = {$on_low}.vc
if (i_low <= 0) | (i_high <= i_low)
  let bad = bad + 1
  echo "mirror: the legs deliver no current into VINT"
end
if (abs({$on_low}.held - vc) > 1e-5) | (abs({$on_high}.held - {$on_high}.vc) > 1e-5)
  let bad = bad + 1
  echo "mirror: VINT is not held at VCOMP with the mirror on"
end
if (abs({$off_high}.held - vc) > 1e-5) | (abs({$off_low}.held - vc) > 1e-5)
  let bad = bad + 1
  echo "mirror: VINT is not held at VCOMP with the mirror off"
end
if (supply - {$off_high}.gate > 0.01) | (supply - {$off_low}.gate > 0.01)
  let bad = bad + 1
  echo "mirror: the mirror gate is not off with the reference powered down"
end
if bad > 0
  quit 1
end

* ---------------------------------------------------------------- figures
* The net currents carry the leakage of their SW1 state. i3_over_i1 is the
* legs' own ratio, with each state's leakage added back.
let leak_low = -{$off_low}.i_net
let leak_high = -{$off_high}.i_net
let i1_ua = i_low * 1e6
let i13_ua = i_high * 1e6
let i3_over_i1 = (i_high + leak_high - i_low - leak_low) / (i_low + leak_low)
let vcomp_v = vc
let leak_low_na = leak_low * 1e9
let leak_high_na = leak_high * 1e9
let leak_sw1_na = (leak_high - leak_low) * 1e9
echo "i1_ua = $&i1_ua"
echo "i13_ua = $&i13_ua"
echo "i3_over_i1 = $&i3_over_i1"
echo "vcomp_v = $&vcomp_v"
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
echo "leak_sw1_na = $&leak_sw1_na"
.endc
.end
