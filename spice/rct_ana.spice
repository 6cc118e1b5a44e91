* ----------------------------------------------------------------------------
* rct_ana.spice  analog macro with its logic drivers
* ----------------------------------------------------------------------------
* The L_* pins are the control logic's outputs and CMP its comparator input.
* Every control reaches an analog block through a kit standard cell on the
* supply of that block.

.subckt rct_ana VDDA VDDT VSS INP INN OUTP OUTN VCM CLK DONE
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ L_PD L_SW1 L_SW2 L_M5 L_M4 L_M3 L_M2 L_M1 L_M0
+ L_DONE L_C5 L_C4 L_C3 L_C2 L_C1 L_C0 CMP

* ---------------------------------------------------------------- bias and slave
xbias   VDDA VSS VBN VCM IBT rct_bias
xfilter VDDA VSS INP INN OUTP OUTN VCM VBN D5 D4 D3 D2 D1 D0 rct_filter

* ---------------------------------------------------------------- slave word drivers
* buf_4 because each line carries the gates of every slave and Miller bank switch
xdrv5 D5 L_C5 VDDA VSS sg13g2_buf_4
xdrv4 D4 L_C4 VDDA VSS sg13g2_buf_4
xdrv3 D3 L_C3 VDDA VSS sg13g2_buf_4
xdrv2 D2 L_C2 VDDA VSS sg13g2_buf_4
xdrv1 D1 L_C1 VDDA VSS sg13g2_buf_4
xdrv0 D0 L_C0 VDDA VSS sg13g2_buf_4

* wire estimates, 500 um of Metal2 to the slave banks
cw_d5 D5 VSS 50f
cw_d4 D4 VSS 50f
cw_d3 D3 VSS 50f
cw_d2 D2 VSS 50f
cw_d1 D1 VSS 50f
cw_d0 D0 VSS 50f

* ---------------------------------------------------------------- readout pins
xout5 CODE5 L_C5 VDDA VSS sg13g2_buf_1
xout4 CODE4 L_C4 VDDA VSS sg13g2_buf_1
xout3 CODE3 L_C3 VDDA VSS sg13g2_buf_1
xout2 CODE2 L_C2 VDDA VSS sg13g2_buf_1
xout1 CODE1 L_C1 VDDA VSS sg13g2_buf_1
xout0 CODE0 L_C0 VDDA VSS sg13g2_buf_1
xoutd DONE  L_DONE VDDA VSS sg13g2_buf_1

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
* The clock is gated off in power-down so that VDDT carries leakage only.
* Two equal stages of an inverter driving an RC (28 kohm, 190 fF) into the
* next inverter give each CLK edge one charging and one discharging ramp, so
* both edges are delayed alike and CLKD's low time stays the window. Three
* inverters between the stages hand the second RC a sharp edge, as the first
* gets. An RC ramp is one switching event, where a chain of delay cells took
* hundreds of time steps per edge.
xpdb    PDB   PD    VDDT VSS sg13g2_inv_1
xcken   CLKG  CLK   PDB  VDDT VSS sg13g2_and2_1

xdly0   DLY0  CLKG  VDDT VSS sg13g2_inv_1
xrdly1  DLY0  RC1   VSS  rppd w=1e-6 l=107.5e-6 b=0 m=1
xcdly1  RC1   VSS   cap_cmim w=11.2e-6 l=11.2e-6 m=1

xdly1   DLY1  RC1   VDDT VSS sg13g2_inv_1
xdly2   DLY2  DLY1  VDDT VSS sg13g2_inv_1
xdly3   DLY3  DLY2  VDDT VSS sg13g2_inv_1
xrdly2  DLY3  RC2   VSS  rppd w=1e-6 l=107.5e-6 b=0 m=1
xcdly2  RC2   VSS   cap_cmim w=11.2e-6 l=11.2e-6 m=1

xdly4   DLY4  RC2   VDDT VSS sg13g2_inv_1
xckd    CLKD  DLY4  VDDT VSS sg13g2_inv_2
cw_clkd CLKD  VSS   20f

* ---------------------------------------------------------------- master
xmaster VDDT VSS IBT CLKD PD SW1 SW2 M5 M4 M3 M2 M1 M0 CMP rct_master

.ends rct_ana
