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
xfilter VDDA VSS INP INN OUTP OUTN VCM VBN D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_filter

* ---------------------------------------------------------------- slave word drivers
* buf_4 and inv_4 because each line carries the gates of every slave and
* Miller bank switch of its polarity
xdrv5 D5 L_C5 VDDA VSS sg13g2_buf_4
xdrv4 D4 L_C4 VDDA VSS sg13g2_buf_4
xdrv3 D3 L_C3 VDDA VSS sg13g2_buf_4
xdrv2 D2 L_C2 VDDA VSS sg13g2_buf_4
xdrv1 D1 L_C1 VDDA VSS sg13g2_buf_4
xdrv0 D0 L_C0 VDDA VSS sg13g2_buf_4
xdrvn5 DN5 L_C5 VDDA VSS sg13g2_inv_4
xdrvn4 DN4 L_C4 VDDA VSS sg13g2_inv_4
xdrvn3 DN3 L_C3 VDDA VSS sg13g2_inv_4
xdrvn2 DN2 L_C2 VDDA VSS sg13g2_inv_4
xdrvn1 DN1 L_C1 VDDA VSS sg13g2_inv_4
xdrvn0 DN0 L_C0 VDDA VSS sg13g2_inv_4

* wire estimates, 500 um of Metal2 to the slave banks
cw_d5 D5 VSS 50f
cw_d4 D4 VSS 50f
cw_d3 D3 VSS 50f
cw_d2 D2 VSS 50f
cw_d1 D1 VSS 50f
cw_d0 D0 VSS 50f
cw_dn5 DN5 VSS 50f
cw_dn4 DN4 VSS 50f
cw_dn3 DN3 VSS 50f
cw_dn2 DN2 VSS 50f
cw_dn1 DN1 VSS 50f
cw_dn0 DN0 VSS 50f

* ---------------------------------------------------------------- readout pins
xout5 CODE5 L_C5 VDDA VSS sg13g2_buf_1
xout4 CODE4 L_C4 VDDA VSS sg13g2_buf_1
xout3 CODE3 L_C3 VDDA VSS sg13g2_buf_1
xout2 CODE2 L_C2 VDDA VSS sg13g2_buf_1
xout1 CODE1 L_C1 VDDA VSS sg13g2_buf_1
xout0 CODE0 L_C0 VDDA VSS sg13g2_buf_1
xoutd DONE  L_DONE VDDA VSS sg13g2_buf_1

* ---------------------------------------------------------------- master with its drivers and CLKD
xtune VDDT VSS IBT CLK CMP L_PD L_SW1 L_SW2 L_M5 L_M4 L_M3 L_M2 L_M1 L_M0 rct_tune

.ends rct_ana
