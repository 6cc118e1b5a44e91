* ----------------------------------------------------------------------------
* rct_clkd.spice  delayed tuning clock with equal edge delays
* ----------------------------------------------------------------------------

* The clock is gated off in power-down so that VDDT carries leakage only.
* Two equal stages of an inverter driving an RC (28 kohm, 190 fF) into the
* next inverter give each CLK edge one charging and one discharging ramp, so
* both edges are delayed alike and CLKD's low time stays the window. Three
* inverters between the stages hand the second RC a sharp edge, as the first
* gets. An RC ramp is one switching event, where a chain of delay cells took
* hundreds of time steps per edge.

.subckt rct_clkd VDDT VSS CLK PD CLKD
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

.ends rct_clkd
