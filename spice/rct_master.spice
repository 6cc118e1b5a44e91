* ---------------------------------------------------------------------------
* rct_master.spice   master tuning circuit, reference, banks, comparator
* ---------------------------------------------------------------------------

.subckt rct_master VDDT VSS IBT CLKD PD SW1 SW2 M5 M4 M3 M2 M1 M0 CMP

* ------------------------------------------------------------ enables and clock gate
xen     EN     PD            VDDT VSS sg13g2_inv_1
xenb    ENB    EN            VDDT VSS sg13g2_inv_1
xclk    CLKC   CLKD EN       VDDT VSS sg13g2_and2_1

* ------------------------------------------------------------ phase controls
xsw1n   SW1N   SW1           VDDT VSS sg13g2_inv_1
xsw2n   SW2N   SW2           VDDT VSS sg13g2_inv_1
xbf     BF     SW1           VDDT VSS sg13g2_buf_4
xbfn    BFN    SW1           VDDT VSS sg13g2_inv_4

* ------------------------------------------------------------ bank A selects
xa0     A0     M0            VDDT VSS sg13g2_buf_4
xa1     A1     M1            VDDT VSS sg13g2_buf_4
xa2     A2     M2            VDDT VSS sg13g2_buf_4
xa3     A3     M3            VDDT VSS sg13g2_buf_4
xa4     A4     M4            VDDT VSS sg13g2_buf_4
xa5     A5     M5            VDDT VSS sg13g2_buf_4
xan0    AN0    M0            VDDT VSS sg13g2_inv_4
xan1    AN1    M1            VDDT VSS sg13g2_inv_4
xan2    AN2    M2            VDDT VSS sg13g2_inv_4
xan3    AN3    M3            VDDT VSS sg13g2_inv_4
xan4    AN4    M4            VDDT VSS sg13g2_inv_4
xan5    AN5    M5            VDDT VSS sg13g2_inv_4

* ------------------------------------------------------------ bank B selects, gated by SW1
xbs0    BS0    M0 SW1        VDDT VSS sg13g2_nand2_1
xb0     B0     BS0           VDDT VSS sg13g2_inv_4
xbn0    BN0    BS0           VDDT VSS sg13g2_buf_4
xbs1    BS1    M1 SW1        VDDT VSS sg13g2_nand2_1
xb1     B1     BS1           VDDT VSS sg13g2_inv_4
xbn1    BN1    BS1           VDDT VSS sg13g2_buf_4
xbs2    BS2    M2 SW1        VDDT VSS sg13g2_nand2_1
xb2     B2     BS2           VDDT VSS sg13g2_inv_4
xbn2    BN2    BS2           VDDT VSS sg13g2_buf_4
xbs3    BS3    M3 SW1        VDDT VSS sg13g2_nand2_1
xb3     B3     BS3           VDDT VSS sg13g2_inv_4
xbn3    BN3    BS3           VDDT VSS sg13g2_buf_4
xbs4    BS4    M4 SW1        VDDT VSS sg13g2_nand2_1
xb4     B4     BS4           VDDT VSS sg13g2_inv_4
xbn4    BN4    BS4           VDDT VSS sg13g2_buf_4
xbs5    BS5    M5 SW1        VDDT VSS sg13g2_nand2_1
xb5     B5     BS5           VDDT VSS sg13g2_inv_4
xbn5    BN5    BS5           VDDT VSS sg13g2_buf_4

* ------------------------------------------------------------ analog cells
xiref   VDDT VSS IBT EN ENB VG VR1 VCOMP VCAS  rct_iref

xcore   VDDT VSS VG VCAS VR1 VCOMP VINT RSTI SW1 SW1N
+       A0 A1 A2 A3 A4 A5 AN0 AN1 AN2 AN3 AN4 AN5
+       B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5
+       BF BFN  rct_tunecore

xcomp   VDDT VSS VINT VCOMP CLKC SW2 SW2N PD OUT RSTI  rct_comp

* ------------------------------------------------------------ decision output
xcmp    CMP    OUT           VDDT VSS sg13g2_buf_2

.ends rct_master
