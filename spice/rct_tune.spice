* ----------------------------------------------------------------------------
* rct_tune.spice  master with its control drivers and delayed clock
* ----------------------------------------------------------------------------
* The L_* pins are the control logic's outputs and CMP its comparator input.

.subckt rct_tune VDDT VSS IBT CLK CMP L_PD L_SW1 L_SW2 L_M5 L_M4 L_M3 L_M2 L_M1 L_M0

* ---------------------------------------------------------------- master drivers
xmpd  PD  L_PD  VDDT VSS sg13g2_buf_2
xmsw1 SW1 L_SW1 VDDT VSS sg13g2_buf_2
xmsw2 SW2 L_SW2 VDDT VSS sg13g2_buf_2
xmm5  M5  L_M5  VDDT VSS sg13g2_buf_2
xmm4  M4  L_M4  VDDT VSS sg13g2_buf_2
xmm3  M3  L_M3  VDDT VSS sg13g2_buf_2
xmm2  M2  L_M2  VDDT VSS sg13g2_buf_2
xmm1  M1  L_M1  VDDT VSS sg13g2_buf_2
xmm0  M0  L_M0  VDDT VSS sg13g2_buf_2

* wire estimates, 100 um from the logic to the master
cw_pd  PD  VSS 10f
cw_sw1 SW1 VSS 10f
cw_sw2 SW2 VSS 10f
cw_m5  M5  VSS 10f
cw_m4  M4  VSS 10f
cw_m3  M3  VSS 10f
cw_m2  M2  VSS 10f
cw_m1  M1  VSS 10f
cw_m0  M0  VSS 10f

* ---------------------------------------------------------------- delayed tuning clock
xclkd   VDDT VSS CLK PD CLKD  rct_clkd
cw_clkd CLKD VSS 20f

* ---------------------------------------------------------------- master
xmaster VDDT VSS IBT CLKD PD SW1 SW2 M5 M4 M3 M2 M1 M0 CMP rct_master

.ends rct_tune
