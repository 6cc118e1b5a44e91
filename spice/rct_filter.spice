* ----------------------------------------------------------------------------
* rct_filter.spice  slave filter, two fully differential MFB biquads
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- resistor unit
* The unit shared with the master's R1 and R2: 4.95 kohm at tt, 1.4 % of it in
* the contact heads. Every tracking resistor is a series-parallel set of it.
.subckt rct_runit A B VSS
xr A B VSS rppd w=1e-6 l=19e-6 b=0 m=1
.ends rct_runit

* ---------------------------------------------------------------- biquad A network
* R1 1 unit, R2 4 units, R3 2.55 units (1 + 1||3 + 1||4), gain R2/R1 = 4.
* The counts are pre-distorted for the op-amps, whose GBW tracks the tuned
* RC, and for op-amp A's finite DC gain and the source resistance, which
* lower the gain below about 200 kHz. Both sections' Q is set under the
* ideal 0.5 dB Chebyshev's, so that the low-frequency level and the valley
* stay inside the ripple with any source of 0 to 100 ohm at every corner.
* C1 is split into two banks of opposite orientation, so that both X nodes
* see the same switch junctions.
.subckt rct_net_a INP INN XP XN OUTP OUTN VGP VGN VDDA VSS
+ D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0
xr1p  INP  XP   VSS rct_runit
xr1n  INN  XN   VSS rct_runit

xr2p1 XP   R2P1 VSS rct_runit
xr2p2 R2P1 R2P2 VSS rct_runit
xr2p3 R2P2 R2P3 VSS rct_runit
xr2p4 R2P3 OUTN VSS rct_runit
xr2n1 XN   R2N1 VSS rct_runit
xr2n2 R2N1 R2N2 VSS rct_runit
xr2n3 R2N2 R2N3 VSS rct_runit
xr2n4 R2N3 OUTP VSS rct_runit

xr3p1  XP   R3P1 VSS rct_runit
xr3p2  R3P1 R3P2 VSS rct_runit
xr3p3  R3P1 R3P3 VSS rct_runit
xr3p4  R3P3 R3P4 VSS rct_runit
xr3p5  R3P4 R3P2 VSS rct_runit
xr3p6  R3P2 VGP  VSS rct_runit
xr3p7  R3P2 R3P5 VSS rct_runit
xr3p8  R3P5 R3P6 VSS rct_runit
xr3p9  R3P6 R3P7 VSS rct_runit
xr3p10 R3P7 VGP  VSS rct_runit
xr3n1  XN   R3N1 VSS rct_runit
xr3n2  R3N1 R3N2 VSS rct_runit
xr3n3  R3N1 R3N3 VSS rct_runit
xr3n4  R3N3 R3N4 VSS rct_runit
xr3n5  R3N4 R3N2 VSS rct_runit
xr3n6  R3N2 VGN  VSS rct_runit
xr3n7  R3N2 R3N5 VSS rct_runit
xr3n8  R3N5 R3N6 VSS rct_runit
xr3n9  R3N6 R3N7 VSS rct_runit
xr3n10 R3N7 VGN  VSS rct_runit

xc1p XP   XN  VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=16
xc1n XN   XP  VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=16
xc2p OUTN VGP VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=6
xc2n OUTP VGN VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=6

* wire estimates
cwxp XP  VSS 30f
cwxn XN  VSS 30f
cwgp VGP VSS 10f
cwgn VGN VSS 10f
.ends rct_net_a

* ---------------------------------------------------------------- biquad B network
* R1 and R2 1.167 units each (1||2 + 1||1), R3 6.9 units (6 + 1||1 + 1||1||2)
.subckt rct_net_b INP INN XP XN OUTP OUTN VGP VGN VDDA VSS
+ D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0
xr1p1 INP  R1P1 VSS rct_runit
xr1p2 INP  R1P2 VSS rct_runit
xr1p3 R1P2 R1P1 VSS rct_runit
xr1p4 R1P1 XP   VSS rct_runit
xr1p5 R1P1 XP   VSS rct_runit
xr1n1 INN  R1N1 VSS rct_runit
xr1n2 INN  R1N2 VSS rct_runit
xr1n3 R1N2 R1N1 VSS rct_runit
xr1n4 R1N1 XN   VSS rct_runit
xr1n5 R1N1 XN   VSS rct_runit

xr2p1 XP   R2P1 VSS rct_runit
xr2p2 XP   R2P2 VSS rct_runit
xr2p3 R2P2 R2P1 VSS rct_runit
xr2p4 R2P1 OUTN VSS rct_runit
xr2p5 R2P1 OUTN VSS rct_runit
xr2n1 XN   R2N1 VSS rct_runit
xr2n2 XN   R2N2 VSS rct_runit
xr2n3 R2N2 R2N1 VSS rct_runit
xr2n4 R2N1 OUTP VSS rct_runit
xr2n5 R2N1 OUTP VSS rct_runit

xr3p1  XP   R3P1 VSS rct_runit
xr3p2  R3P1 R3P2 VSS rct_runit
xr3p3  R3P2 R3P3 VSS rct_runit
xr3p4  R3P3 R3P4 VSS rct_runit
xr3p5  R3P4 R3P5 VSS rct_runit
xr3p6  R3P5 R3P6 VSS rct_runit
xr3p7  R3P6 R3P7 VSS rct_runit
xr3p8  R3P6 R3P7 VSS rct_runit
xr3p9  R3P7 VGP  VSS rct_runit
xr3p10 R3P7 VGP  VSS rct_runit
xr3p11 R3P7 R3P8 VSS rct_runit
xr3p12 R3P8 VGP  VSS rct_runit
xr3n1  XN   R3N1 VSS rct_runit
xr3n2  R3N1 R3N2 VSS rct_runit
xr3n3  R3N2 R3N3 VSS rct_runit
xr3n4  R3N3 R3N4 VSS rct_runit
xr3n5  R3N4 R3N5 VSS rct_runit
xr3n6  R3N5 R3N6 VSS rct_runit
xr3n7  R3N6 R3N7 VSS rct_runit
xr3n8  R3N6 R3N7 VSS rct_runit
xr3n9  R3N7 VGN  VSS rct_runit
xr3n10 R3N7 VGN  VSS rct_runit
xr3n11 R3N7 R3N8 VSS rct_runit
xr3n12 R3N8 VGN  VSS rct_runit

xc1p XP   XN  VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=44
xc1n XN   XP  VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=44
xc2p OUTN VGP VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=1
xc2n OUTP VGN VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_fbank n=1

* wire estimates
cwxp XP  VSS 30f
cwxn XN  VSS 30f
cwgp VGP VSS 10f
cwgn VGN VSS 10f
.ends rct_net_b

* ---------------------------------------------------------------- filter
.subckt rct_filter VDDA VSS INP INN OUTP OUTN VCM VBN
+ D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0

xna INP INN XAP XAN OAP OAN VGAP VGAN VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_net_a
xoa VDDA VSS VGAP VGAN OAP OAN VCM VBN D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_opamp

xnb OAP OAN XBP XBN OUTP OUTN VGBP VGBN VDDA VSS D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_net_b
xob VDDA VSS VGBP VGBN OUTP OUTN VCM VBN D5 D4 D3 D2 D1 D0 DN5 DN4 DN3 DN2 DN1 DN0 rct_opamp

* wire estimates, op-amp A to biquad B
cwoap OAP VSS 40f
cwoan OAN VSS 40f

.ends rct_filter
