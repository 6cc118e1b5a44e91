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
* R1 1 unit, R2 4 units, R3 1 unit, gain R2/R1 = 4
* C1 is split into two banks of opposite orientation, so that both X nodes
* see the same switch junctions.
.subckt rct_net_a INP INN XP XN OUTP OUTN VGP VGN VSS D5 D4 D3 D2 D1 D0
xr1p  INP XP  VSS rct_runit
xr1n  INN XN  VSS rct_runit
xr2p1 XP  R2P1 VSS rct_runit
xr2p2 R2P1 R2P2 VSS rct_runit
xr2p3 R2P2 R2P3 VSS rct_runit
xr2p4 R2P3 OUTN VSS rct_runit
xr2n1 XN  R2N1 VSS rct_runit
xr2n2 R2N1 R2N2 VSS rct_runit
xr2n3 R2N2 R2N3 VSS rct_runit
xr2n4 R2N3 OUTP VSS rct_runit
xr3p  XP  VGP VSS rct_runit
xr3n  XN  VGN VSS rct_runit

xc1p XP XN VSS D5 D4 D3 D2 D1 D0 rct_fbank n=28
xc1n XN XP VSS D5 D4 D3 D2 D1 D0 rct_fbank n=28
xc2p OUTN VGP VSS D5 D4 D3 D2 D1 D0 rct_fbank n=11
xc2n OUTP VGN VSS D5 D4 D3 D2 D1 D0 rct_fbank n=11

* wire estimates
cwxp XP  VSS 30f
cwxn XN  VSS 30f
cwgp VGP VSS 10f
cwgn VGN VSS 10f
.ends rct_net_a

* ---------------------------------------------------------------- biquad B network
* R1 2 units, R2 2 units, R3 2.5 units (two in series and a parallel pair)
.subckt rct_net_b INP INN XP XN OUTP OUTN VGP VGN VSS D5 D4 D3 D2 D1 D0
xr1p1 INP R1P VSS rct_runit
xr1p2 R1P XP  VSS rct_runit
xr1n1 INN R1N VSS rct_runit
xr1n2 R1N XN  VSS rct_runit
xr2p1 XP  R2P VSS rct_runit
xr2p2 R2P OUTN VSS rct_runit
xr2n1 XN  R2N VSS rct_runit
xr2n2 R2N OUTP VSS rct_runit
xr3p1 XP  R3P1 VSS rct_runit
xr3p2 R3P1 R3P2 VSS rct_runit
xr3p3 R3P2 VGP VSS rct_runit
xr3p4 R3P2 VGP VSS rct_runit
xr3n1 XN  R3N1 VSS rct_runit
xr3n2 R3N1 R3N2 VSS rct_runit
xr3n3 R3N2 VGN VSS rct_runit
xr3n4 R3N2 VGN VSS rct_runit

xc1p XP XN VSS D5 D4 D3 D2 D1 D0 rct_fbank n=41
xc1n XN XP VSS D5 D4 D3 D2 D1 D0 rct_fbank n=41
xc2p OUTN VGP VSS D5 D4 D3 D2 D1 D0 rct_fbank n=2
xc2n OUTP VGN VSS D5 D4 D3 D2 D1 D0 rct_fbank n=2

* wire estimates
cwxp XP  VSS 30f
cwxn XN  VSS 30f
cwgp VGP VSS 10f
cwgn VGN VSS 10f
.ends rct_net_b

* ---------------------------------------------------------------- filter
.subckt rct_filter VDDA VSS INP INN OUTP OUTN VCM VBN D5 D4 D3 D2 D1 D0

xna INP INN XAP XAN OAP OAN VGAP VGAN VSS D5 D4 D3 D2 D1 D0 rct_net_a
xoa VDDA VSS VGAP VGAN OAP OAN VCM VBN D5 D4 D3 D2 D1 D0 rct_opamp

xnb OAP OAN XBP XBN OUTP OUTN VGBP VGBN VSS D5 D4 D3 D2 D1 D0 rct_net_b
xob VDDA VSS VGBP VGBN OUTP OUTN VCM VBN D5 D4 D3 D2 D1 D0 rct_opamp

* wire estimates, op-amp A to biquad B
cwoap OAP VSS 40f
cwoan OAN VSS 40f

.ends rct_filter
