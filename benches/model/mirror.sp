rctune model mirror: master mirror currents into VINT held at VCOMP
* ----------------------------------------------------------------------------
* mirror.sp  mirror currents of the master at the compare level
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
vbn5  bn5   0  0

* ---------------------------------------------------------------- core
xdut  vddt 0 vg vcas vr1 vcomp vint rsti sw1 sw1n
+     a0 a1 a2 a3 a4 a5 an0 an1 an2 an3 an4 an5
+     b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
+     bf bfn  rct_tunecore

* VINT follows VCOMP, so the current through evint is the one that charges
* the banks at the moment of comparison.
evint vint 0 vcomp 0 1

.option itl1=500 rshunt=1e12
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35

.csparam supply = {vdd}

.control
set num_threads=1
optran 1 1 1 0 1u 0

* ---------------------------------------------------------------- SW1 low
op
let i1 = i(evint)
let vc = v(vcomp)

* ---------------------------------------------------------------- SW1 high
alter vsw1 dc = $&supply
alter vsw1n dc = 0
alter vbf dc = $&supply
alter vbfn dc = 0
alter vb5 dc = $&supply
alter vbn5 dc = 0
op
let i13 = i(evint)

let i1_ua = op1.i1 * 1e6
let i13_ua = i13 * 1e6
let i3_over_i1 = (i13 - op1.i1) / op1.i1
let vcomp_v = op1.vc
echo "i1_ua = $&i1_ua"
echo "i13_ua = $&i13_ua"
echo "i3_over_i1 = $&i3_over_i1"
echo "vcomp_v = $&vcomp_v"
.endc
.end
