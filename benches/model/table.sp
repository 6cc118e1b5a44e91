rctune model table: master core charge times at the codes that fix its table
* ----------------------------------------------------------------------------
* table.sp  core charge times at chosen codes
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/rct_bias.spice
.include $ROOT/build/netlist/rct_iref.spice
.include $ROOT/build/netlist/rct_comp.spice

* ---------------------------------------------------------------- timing
* The word, SW1 and the comparator clock are piecewise-linear sources that
* the bench script writes from its schedule of codes, one slot each.
.param tstop = 1u
.param tcal  = 1u
.param tmax  = 5n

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

* ---------------------------------------------------------------- word, SW1 and clock
* The bench script's sources va0 to va5, vsw1 and vwin drive the word on a0
* to a5, SW1 on sw1 and the clock on win. Each reaches its gates through
* 100 ohm of rppd, so the nets that the core sees are named sa0, san0, sb0,
* sbn0 and so on.
xrm0  a0    m0    0  rppd w=2.6u l=1u b=0 m=1
xrm1  a1    m1    0  rppd w=2.6u l=1u b=0 m=1
xrm2  a2    m2    0  rppd w=2.6u l=1u b=0 m=1
xrm3  a3    m3    0  rppd w=2.6u l=1u b=0 m=1
xrm4  a4    m4    0  rppd w=2.6u l=1u b=0 m=1
xrm5  a5    m5    0  rppd w=2.6u l=1u b=0 m=1
xrsw1 sw1   msw1  0  rppd w=2.6u l=1u b=0 m=1

* ---------------------------------------------------------------- select logic of rct_master
xsw1n ssw1n msw1      vddt 0  sg13g2_inv_1
xbf   sbf   msw1      vddt 0  sg13g2_buf_4
xbfn  sbfn  msw1      vddt 0  sg13g2_inv_4

xa0   sa0   m0        vddt 0  sg13g2_buf_4
xa1   sa1   m1        vddt 0  sg13g2_buf_4
xa2   sa2   m2        vddt 0  sg13g2_buf_4
xa3   sa3   m3        vddt 0  sg13g2_buf_4
xa4   sa4   m4        vddt 0  sg13g2_buf_4
xa5   sa5   m5        vddt 0  sg13g2_buf_4
xan0  san0  m0        vddt 0  sg13g2_inv_4
xan1  san1  m1        vddt 0  sg13g2_inv_4
xan2  san2  m2        vddt 0  sg13g2_inv_4
xan3  san3  m3        vddt 0  sg13g2_inv_4
xan4  san4  m4        vddt 0  sg13g2_inv_4
xan5  san5  m5        vddt 0  sg13g2_inv_4

xbs0  sbs0  m0 msw1   vddt 0  sg13g2_nand2_1
xb0   sb0   sbs0      vddt 0  sg13g2_inv_4
xbn0  sbn0  sbs0      vddt 0  sg13g2_buf_4
xbs1  sbs1  m1 msw1   vddt 0  sg13g2_nand2_1
xb1   sb1   sbs1      vddt 0  sg13g2_inv_4
xbn1  sbn1  sbs1      vddt 0  sg13g2_buf_4
xbs2  sbs2  m2 msw1   vddt 0  sg13g2_nand2_1
xb2   sb2   sbs2      vddt 0  sg13g2_inv_4
xbn2  sbn2  sbs2      vddt 0  sg13g2_buf_4
xbs3  sbs3  m3 msw1   vddt 0  sg13g2_nand2_1
xb3   sb3   sbs3      vddt 0  sg13g2_inv_4
xbn3  sbn3  sbs3      vddt 0  sg13g2_buf_4
xbs4  sbs4  m4 msw1   vddt 0  sg13g2_nand2_1
xb4   sb4   sbs4      vddt 0  sg13g2_inv_4
xbn4  sbn4  sbs4      vddt 0  sg13g2_buf_4
xbs5  sbs5  m5 msw1   vddt 0  sg13g2_nand2_1
xb5   sb5   sbs5      vddt 0  sg13g2_inv_4
xbn5  sbn5  sbs5      vddt 0  sg13g2_buf_4

* ---------------------------------------------------------------- comparator clock
* The window is high for the first 80 ns of each slot, and it reaches CLKC
* through the inverters that drive CLKD in the macro and the master's clock
* gate.
xrclk   win   clk  0  rppd w=2.6u l=1u b=0 m=1
cin_clk clk   0  10f
xckn    clkn  clk        vddt 0  sg13g2_inv_1
xckd    clkd  clkn       vddt 0  sg13g2_inv_2
cw_clkd clkd  0  20f
xclk    clkc  clkd en    vddt 0  sg13g2_and2_1

* ---------------------------------------------------------------- comparator and reset
* RSTI comes from rct_comp as in the master, as in the core bench. VINT is
* held reset from the decision on each rising edge of CLKC until CLKC falls.
xcomp vddt 0 vint vcomp clkc sw2 sw2n pd out rsti  rct_comp
xcmp  cmp   out       vddt 0  sg13g2_buf_2

* ---------------------------------------------------------------- core
xdut  vddt 0 vg vcas vr1 vcomp vint rsti msw1 ssw1n
+     sa0 sa1 sa2 sa3 sa4 sa5 san0 san1 san2 san3 san4 san5
+     sb0 sb1 sb2 sb3 sb4 sb5 sbn0 sbn1 sbn2 sbn3 sbn4 sbn5
+     sbf sbfn  rct_tunecore

* ---------------------------------------------------------------- calibration
* An ideal capacitor on VINT, zero in the sweep and set by alter in the two
* calibration runs, turns the charge time into capacitance.
* 160 fF keeps a calibration charge at code 0 inside its 0.55 us slot at
* the slow corners.
.param ccal_value = 160f
ccal  vint  0  0

* ---------------------------------------------------------------- DC start
* The clock is high at the start, and the comparator's latch is set to the
* decision that VINT is below VCOMP, which holds VINT reset.
.option itl1=500 rshunt=1e12
.nodeset v(vg)={vdd-0.5} v(vr1)={vdd/3} v(vcomp)={vdd/2} v(vbn)=0.35
.nodeset v(en)={vdd} v(enb)=0 v(sw2n)={vdd} v(clk)={vdd} v(clkn)=0 v(clkd)={vdd} v(clkc)={vdd}
.nodeset v(m0)=0 v(m1)=0 v(m2)=0 v(m3)=0 v(m4)=0 v(m5)=0 v(msw1)=0 v(ssw1n)={vdd} v(sbf)=0 v(sbfn)={vdd}
.nodeset v(sa0)=0 v(sa1)=0 v(sa2)=0 v(sa3)=0 v(sa4)=0 v(sa5)=0
.nodeset v(san0)={vdd} v(san1)={vdd} v(san2)={vdd} v(san3)={vdd} v(san4)={vdd} v(san5)={vdd}
.nodeset v(sbs0)={vdd} v(sbs1)={vdd} v(sbs2)={vdd} v(sbs3)={vdd} v(sbs4)={vdd} v(sbs5)={vdd}
.nodeset v(sb0)=0 v(sb1)=0 v(sb2)=0 v(sb3)=0 v(sb4)=0 v(sb5)=0
.nodeset v(sbn0)={vdd} v(sbn1)={vdd} v(sbn2)={vdd} v(sbn3)={vdd} v(sbn4)={vdd} v(sbn5)={vdd}
.nodeset v(rsti)={vdd} v(vint)=0 v(xcomp.qa)=0 v(xcomp.qb)={vdd} v(out)=0 v(xcomp.outb)={vdd} v(cmp)=0

.csparam tstop = {tstop}
.csparam tcal = {tcal}
.csparam tmax = {tmax}
.csparam ccal_value = {ccal_value}
.csparam ccal_half = {ccal_value / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0

* ---------------------------------------------------------------- sweep
save v(vint) v(vcomp) v(rsti) v(xdut.xa0_1) v(xdut.xb0_1)
tran 1n $&tstop 0 $&tmax
wrdata table_sweep.txt v(vint) v(vcomp) v(rsti) v(xdut.xa0_1) v(xdut.xb0_1)

* ---------------------------------------------------------------- calibration runs
* The first slots again, with half of ccal_value on VINT and then with all
* of it.
alter ccal = $&ccal_half
tran 1n $&tcal 0 $&tmax
wrdata table_half.txt v(vint) v(vcomp) v(rsti)
alter ccal = $&ccal_value
tran 1n $&tcal 0 $&tmax
wrdata table_full.txt v(vint) v(vcomp) v(rsti)
.endc
.end
