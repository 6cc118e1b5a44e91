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

* VINT follows VCOMP, so the current through evint is the one that charges
* the banks at the moment of comparison. For the leakage, evint's gain goes
* to 0 and vmid holds VINT at the level that VCOMP had with the mirror on.
evint vint mid vcomp 0 1
vmid  mid  0   dc 0

.option itl1=500 rshunt=1e12
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35

.csparam supply = {vdd}

.control
set num_threads=1
optran 1 1 1 0 1u 0

* ---------------------------------------------------------------- mirror on, SW1 low
op
let i_net = i(evint)
let vc = v(vcomp)

* ---------------------------------------------------------------- mirror on, SW1 high
alter vsw1 dc = $&supply
alter vsw1n dc = 0
alter vbf dc = $&supply
alter vbfn dc = 0
alter vb5 dc = $&supply
alter vbn5 dc = 0
op
let i_net = i(evint)

* ---------------------------------------------------------------- mirror off, SW1 high
* Powering the reference down pulls VG to VDDT, so both legs are off and
* what evint still carries is the leakage off VINT.
alter ven dc = 0
alter venb dc = $&supply
alter evint gain = 0
alter vmid dc = $&op1.vc
op
let i_net = i(evint)
let held = v(vint)
let gate = v(vg)

* ---------------------------------------------------------------- mirror off, SW1 low
* Every select goes back to its first value.
alter vsw1 dc = 0
alter vsw1n dc = $&supply
alter vbf dc = 0
alter vbfn dc = $&supply
alter vb5 dc = 0
alter vbn5 dc = $&supply
op
let i_net = i(evint)
let held = v(vint)
let gate = v(vg)

* ---------------------------------------------------------------- checks
* The alter passes VCOMP with six digits, so the held level is checked to
* 10 uV. A failed check ends the run with a nonzero exit.
let bad = 0
if (op1.i_net <= 0) | (op2.i_net <= op1.i_net)
  let bad = bad + 1
  echo "mirror: the legs deliver no current into VINT"
end
if (abs(op3.held - op1.vc) > 1e-5) | (abs(op4.held - op1.vc) > 1e-5)
  let bad = bad + 1
  echo "mirror: VINT is not held at VCOMP with the mirror off"
end
if (supply - op3.gate > 0.01) | (supply - op4.gate > 0.01)
  let bad = bad + 1
  echo "mirror: the mirror gate is not off with the reference powered down"
end
if bad > 0
  quit 1
end

* ---------------------------------------------------------------- figures
* i3_over_i1 is the ratio of the net currents, with the leakage folded in.
* The model takes the legs' own ratio from the leakage figures below.
let i1_ua = op1.i_net * 1e6
let i13_ua = op2.i_net * 1e6
let i3_over_i1 = (op2.i_net - op1.i_net) / op1.i_net
let vcomp_v = op1.vc
let leak_low_na = -op4.i_net * 1e9
let leak_high_na = -op3.i_net * 1e9
echo "i1_ua = $&i1_ua"
echo "i13_ua = $&i13_ua"
echo "i3_over_i1 = $&i3_over_i1"
echo "vcomp_v = $&vcomp_v"
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
.endc
.end
