v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------\nrct_opamp.sch : two-stage Miller op-amp, code-driven compensation\n------------------------------------------------------------} -200 -1000 0 0 0.6 0.6 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -420 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -360 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -600 -180 0 0 {name=p8 lab=VBN}
C {ipin.sym} -600 -120 0 0 {name=p9 lab=D5}
C {ipin.sym} -600 -60 0 0 {name=p10 lab=D4}
C {ipin.sym} -600 0 0 0 {name=p11 lab=D3}
C {ipin.sym} -600 60 0 0 {name=p12 lab=D2}
C {ipin.sym} -600 120 0 0 {name=p13 lab=D1}
C {ipin.sym} -600 180 0 0 {name=p14 lab=D0}
C {ipin.sym} -600 240 0 0 {name=p15 lab=DN5}
C {ipin.sym} -600 300 0 0 {name=p16 lab=DN4}
C {ipin.sym} -600 360 0 0 {name=p17 lab=DN3}
C {ipin.sym} -600 420 0 0 {name=p18 lab=DN2}
C {ipin.sym} -600 480 0 0 {name=p19 lab=DN1}
C {ipin.sym} -600 540 0 0 {name=p20 lab=DN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MB2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {local PMOS bias, 10 uA from VBN} -20 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MB3 w=4u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {local VBL, 20 uA, isolates the shared VBN node} 180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MB4 w=4u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 560 0 0 {name=MT w=4u l=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail, 120 uA, l=2u for output resistance} 680 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MIP w=8u l=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {self-cascode input pair, source part} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=MKP w=8u l=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {upper part, W/L 4 x the lower one} 540 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MIN w=8u l=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=MKN w=8u l=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -320 0 0 {name=MLP w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CMFB load, copies MD1} 540 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=MFP w=4u l=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {fixed load, half of the stage current} 680 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -320 0 0 {name=MLN w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -320 0 0 {name=MFN w=4u l=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -320 0 0 {name=MOP w=10u l=0.26u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second stage, 340 uA sets the output pole} 1280 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MSP w=8u l=1.5u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {lower part} 1280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MRP w=8u l=0.5u ng=1 m=52 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {self-cascode sink, raises the output resistance} 1280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 0 {name=MON w=10u l=0.26u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSN w=8u l=1.5u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MRN w=8u l=0.5u ng=1 m=52 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RZP w=2e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor, zero above the loop crossover} 280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CCPF model=cap_cmim w=2.5e-6 l=2.5e-6 m=94 spiceprefix=X}
T {94 fixed units, the master's unit} 480 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1000 0 0 {name=CCPD0 model=cap_cmim w=2.5e-6 l=2.5e-6 m=2 spiceprefix=X}
T {bit 0, 2 units} 680 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1150 0 0 {name=MWPD0 w=1.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 960 1000 0 0 {name=CCPD1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=4 spiceprefix=X}
T {bit 1, 4 units} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1150 0 0 {name=MWPD1 w=1.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1220 1000 0 0 {name=CCPD2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=8 spiceprefix=X}
T {bit 2, 8 units} 1200 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1150 0 0 {name=MWPD2 w=1.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1480 1000 0 0 {name=CCPD3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=16 spiceprefix=X}
T {bit 3, 16 units} 1460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1150 0 0 {name=MWPD3 w=1.3u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1740 1000 0 0 {name=CCPD4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=32 spiceprefix=X}
T {bit 4, 32 units} 1720 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1150 0 0 {name=MWPD4 w=1.3u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=CCPD5 model=cap_cmim w=2.5e-6 l=2.5e-6 m=64 spiceprefix=X}
T {bit 5, 64 units} 1980 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1150 0 0 {name=MWPD5 w=1.3u l=0.13u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 300 1700 0 0 {name=RZN w=2e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 1500 0 0 {name=CCNF model=cap_cmim w=2.5e-6 l=2.5e-6 m=94 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 1500 0 0 {name=CCND0 model=cap_cmim w=2.5e-6 l=2.5e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1650 0 0 {name=MWND0 w=1.3u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 960 1500 0 0 {name=CCND1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1650 0 0 {name=MWND1 w=1.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1220 1500 0 0 {name=CCND2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1650 0 0 {name=MWND2 w=1.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1480 1500 0 0 {name=CCND3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1650 0 0 {name=MWND3 w=1.3u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 1740 1500 0 0 {name=CCND4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=32 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1650 0 0 {name=MWND4 w=1.3u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=CCND5 model=cap_cmim w=2.5e-6 l=2.5e-6 m=64 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1650 0 0 {name=MWND5 w=1.3u l=0.13u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2000 -140 0 0 {name=RSP w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {single long rppd, need not track} 1980 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -140 0 0 {name=CSP model=cap_cmim w=2.5e-6 l=2.5e-6 m=10 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RSN w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2120 200 0 0 {name=CSN model=cap_cmim w=2.5e-6 l=2.5e-6 m=10 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 400 0 0 {name=MCT w=4u l=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MC1 w=8u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sense pair in weak inversion for headroom} 2380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 220 0 0 {name=MC2 w=8u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -320 0 0 {name=MD1 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -320 0 0 {name=MD2 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -320 0 0 {name=MUD w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirrors the CMFB diode} 2980 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MUK w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sub-uA sink, VST falls when MD1 is off} 2980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -320 0 0 {name=MUI w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 400 0 0 {name=MUJ w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=MUP w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {start-up pull-down, off in operation} 680 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 40 0 0 {name=MUN w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {capa.sym} 3500 0 0 0 {name=CWOUTP value=20f m=1}
C {capa.sym} 3660 0 0 0 {name=CWOUTN value=20f m=1}
C {capa.sym} 3820 0 0 0 {name=CWS1P value=10f m=1}
C {capa.sym} 3980 0 0 0 {name=CWS1N value=10f m=1}
C {capa.sym} 4140 0 0 0 {name=CWVLD value=10f m=1}
C {capa.sym} 4300 0 0 0 {name=CWVSENSE value=10f m=1}
T {wire estimates} 3480 60 0 0 0.2 0.2 {}
N -200 700 20 700 {lab=VSS}
N 20 430 20 700 {lab=VSS}
N 20 700 220 700 {lab=VSS}
N 220 430 220 700 {lab=VSS}
N 220 700 720 700 {lab=VSS}
N 720 70 720 140 {lab=VSS}
N 720 590 720 700 {lab=VSS}
N 720 700 1320 700 {lab=VSS}
N 1000 70 1000 140 {lab=VSS}
N 1320 430 1320 700 {lab=VSS}
N 1320 700 1620 700 {lab=VSS}
N 1620 430 1620 700 {lab=VSS}
N 1620 700 2570 700 {lab=VSS}
N 2570 430 2570 700 {lab=VSS}
N 2570 700 3020 700 {lab=VSS}
N 3020 430 3020 700 {lab=VSS}
N 3020 700 3270 700 {lab=VSS}
N 3270 430 3270 700 {lab=VSS}
N 3270 700 3500 700 {lab=VSS}
N 3500 30 3500 700 {lab=VSS}
N 3500 700 3660 700 {lab=VSS}
N 3660 30 3660 700 {lab=VSS}
N 3660 700 3820 700 {lab=VSS}
N 3820 30 3820 700 {lab=VSS}
N 3820 700 3980 700 {lab=VSS}
N 3980 30 3980 700 {lab=VSS}
N 3980 700 4140 700 {lab=VSS}
N 4140 30 4140 700 {lab=VSS}
N 4140 700 4300 700 {lab=VSS}
N 4300 30 4300 700 {lab=VSS}
N 4300 700 4460 700 {lab=VSS}
N -200 -700 20 -700 {lab=VDDA}
N 20 -700 20 -530 {lab=VDDA}
N 20 -700 220 -700 {lab=VDDA}
N 220 -700 220 -530 {lab=VDDA}
N 220 -700 580 -700 {lab=VDDA}
N 580 -700 580 -350 {lab=VDDA}
N 580 -700 720 -700 {lab=VDDA}
N 720 -700 720 -350 {lab=VDDA}
N 720 -700 860 -700 {lab=VDDA}
N 860 -700 860 -350 {lab=VDDA}
N 860 -700 1000 -700 {lab=VDDA}
N 1000 -700 1000 -350 {lab=VDDA}
N 1000 -700 1320 -700 {lab=VDDA}
N 1320 -700 1320 -350 {lab=VDDA}
N 1320 -700 1620 -700 {lab=VDDA}
N 1620 -700 1620 -350 {lab=VDDA}
N 1620 -700 2420 -700 {lab=VDDA}
N 2420 -700 2420 -350 {lab=VDDA}
N 2420 -700 2720 -700 {lab=VDDA}
N 2720 -700 2720 -350 {lab=VDDA}
N 2720 -700 3020 -700 {lab=VDDA}
N 3020 -700 3020 -350 {lab=VDDA}
N 3020 -700 3270 -700 {lab=VDDA}
N 3270 -700 3270 -350 {lab=VDDA}
N 3270 -700 4460 -700 {lab=VDDA}
N -60 -500 -60 -400 {lab=VBP}
N -60 -500 -20 -500 {lab=VBP}
N -60 -400 20 -400 {lab=VBP}
N 20 -470 20 -400 {lab=VBP}
N 20 -400 20 370 {lab=VBP}
N 20 -400 140 -400 {lab=VBP}
N 140 -500 140 -400 {lab=VBP}
N 140 -500 180 -500 {lab=VBP}
N 640 -380 640 -320 {lab=VBP}
N 640 -320 680 -320 {lab=VBP}
N 920 -380 920 -320 {lab=VBP}
N 920 -320 960 -320 {lab=VBP}
N -80 400 -20 400 {lab=VBN}
N 160 300 160 400 {lab=VBL}
N 160 300 220 300 {lab=VBL}
N 160 400 180 400 {lab=VBL}
N 220 -470 220 300 {lab=VBL}
N 220 300 220 370 {lab=VBL}
N 620 560 680 560 {lab=VBL}
N 1240 220 1240 400 {lab=VBL}
N 1240 220 1280 220 {lab=VBL}
N 1240 400 1280 400 {lab=VBL}
N 1540 220 1540 400 {lab=VBL}
N 1540 220 1580 220 {lab=VBL}
N 1540 400 1580 400 {lab=VBL}
N 2480 400 2530 400 {lab=VBL}
N 2920 400 2980 400 {lab=VBL}
N 3170 400 3230 400 {lab=VBL}
N 580 430 580 500 {lab=NTAIL}
N 580 500 720 500 {lab=NTAIL}
N 720 500 720 530 {lab=NTAIL}
N 720 500 860 500 {lab=NTAIL}
N 860 430 860 500 {lab=NTAIL}
N 580 250 580 370 {lab=NIP}
N 580 250 620 250 {lab=NIP}
N 620 250 620 280 {lab=NIP}
N 500 220 500 400 {lab=INP}
N 500 220 540 220 {lab=INP}
N 500 400 540 400 {lab=INP}
N 500 900 500 970 {lab=S1P}
N 500 900 700 900 {lab=S1P}
N 580 -290 580 -200 {lab=S1P}
N 580 -200 580 100 {lab=S1P}
N 580 -200 720 -200 {lab=S1P}
N 580 100 580 190 {lab=S1P}
N 700 900 700 970 {lab=S1P}
N 700 900 960 900 {lab=S1P}
N 720 -290 720 -200 {lab=S1P}
N 720 -200 720 10 {lab=S1P}
N 960 900 960 970 {lab=S1P}
N 960 900 1220 900 {lab=S1P}
N 1220 -320 1280 -320 {lab=S1P}
N 1220 900 1220 970 {lab=S1P}
N 1220 900 1480 900 {lab=S1P}
N 1480 900 1480 970 {lab=S1P}
N 1480 900 1740 900 {lab=S1P}
N 1740 900 1740 970 {lab=S1P}
N 1740 900 2000 900 {lab=S1P}
N 2000 900 2000 970 {lab=S1P}
N 3820 -80 3820 -30 {lab=S1P}
N 500 -320 540 -320 {lab=VLD}
N 780 -320 820 -320 {lab=VLD}
N 2340 -320 2340 -200 {lab=VLD}
N 2340 -320 2380 -320 {lab=VLD}
N 2340 -200 2420 -200 {lab=VLD}
N 2420 -290 2420 -200 {lab=VLD}
N 2420 -200 2420 190 {lab=VLD}
N 2900 -320 2980 -320 {lab=VLD}
N 4140 -80 4140 -30 {lab=VLD}
N 640 40 680 40 {lab=VSU}
N 920 40 960 40 {lab=VSU}
N 3270 -290 3270 370 {lab=VSU}
N 860 250 860 370 {lab=NIN}
N 860 250 900 250 {lab=NIN}
N 900 250 900 280 {lab=NIN}
N 780 220 780 400 {lab=INN}
N 780 220 820 220 {lab=INN}
N 780 400 820 400 {lab=INN}
N 500 1400 500 1470 {lab=S1N}
N 500 1400 700 1400 {lab=S1N}
N 700 1400 700 1470 {lab=S1N}
N 700 1400 960 1400 {lab=S1N}
N 860 -290 860 -200 {lab=S1N}
N 860 -200 860 100 {lab=S1N}
N 860 -200 1000 -200 {lab=S1N}
N 860 100 860 190 {lab=S1N}
N 960 1400 960 1470 {lab=S1N}
N 960 1400 1220 1400 {lab=S1N}
N 1000 -290 1000 -200 {lab=S1N}
N 1000 -200 1000 10 {lab=S1N}
N 1220 1400 1220 1470 {lab=S1N}
N 1220 1400 1480 1400 {lab=S1N}
N 1480 1400 1480 1470 {lab=S1N}
N 1480 1400 1740 1400 {lab=S1N}
N 1520 -320 1580 -320 {lab=S1N}
N 1740 1400 1740 1470 {lab=S1N}
N 1740 1400 2000 1400 {lab=S1N}
N 2000 1400 2000 1470 {lab=S1N}
N 3980 -80 3980 -30 {lab=S1N}
N 200 860 300 860 {lab=OUTP}
N 300 860 300 1170 {lab=OUTP}
N 1320 -290 1320 0 {lab=OUTP}
N 1320 0 1320 190 {lab=OUTP}
N 1320 0 1420 0 {lab=OUTP}
N 2000 -220 2000 -170 {lab=OUTP}
N 2000 -220 2120 -220 {lab=OUTP}
N 2120 -220 2120 -170 {lab=OUTP}
N 3500 -80 3500 -30 {lab=OUTP}
N 1320 250 1320 370 {lab=NSP}
N 1320 370 1360 370 {lab=NSP}
N 1360 280 1360 370 {lab=NSP}
N 200 1360 300 1360 {lab=OUTN}
N 300 1360 300 1670 {lab=OUTN}
N 1620 -290 1620 0 {lab=OUTN}
N 1620 0 1620 190 {lab=OUTN}
N 1620 0 1720 0 {lab=OUTN}
N 2000 120 2000 170 {lab=OUTN}
N 2000 120 2120 120 {lab=OUTN}
N 2120 120 2120 170 {lab=OUTN}
N 3660 -80 3660 -30 {lab=OUTN}
N 1620 250 1620 370 {lab=NSN}
N 1620 370 1660 370 {lab=NSN}
N 1660 280 1660 370 {lab=NSN}
N 300 1230 300 1300 {lab=NZP}
N 300 1300 500 1300 {lab=NZP}
N 500 1030 500 1300 {lab=NZP}
N 500 1300 700 1300 {lab=NZP}
N 700 1180 700 1300 {lab=NZP}
N 700 1300 960 1300 {lab=NZP}
N 960 1180 960 1300 {lab=NZP}
N 960 1300 1220 1300 {lab=NZP}
N 1220 1180 1220 1300 {lab=NZP}
N 1220 1300 1480 1300 {lab=NZP}
N 1480 1180 1480 1300 {lab=NZP}
N 1480 1300 1740 1300 {lab=NZP}
N 1740 1180 1740 1300 {lab=NZP}
N 1740 1300 2000 1300 {lab=NZP}
N 2000 1180 2000 1300 {lab=NZP}
N 700 1030 700 1060 {lab=NCPD0}
N 700 1060 700 1120 {lab=NCPD0}
N 700 1060 760 1060 {lab=NCPD0}
N 600 1150 660 1150 {lab=D0}
N 600 1650 660 1650 {lab=D0}
N 960 1030 960 1060 {lab=NCPD1}
N 960 1060 960 1120 {lab=NCPD1}
N 960 1060 1020 1060 {lab=NCPD1}
N 860 1150 920 1150 {lab=D1}
N 860 1650 920 1650 {lab=D1}
N 1220 1030 1220 1060 {lab=NCPD2}
N 1220 1060 1220 1120 {lab=NCPD2}
N 1220 1060 1280 1060 {lab=NCPD2}
N 1120 1150 1180 1150 {lab=D2}
N 1120 1650 1180 1650 {lab=D2}
N 1480 1030 1480 1060 {lab=NCPD3}
N 1480 1060 1480 1120 {lab=NCPD3}
N 1480 1060 1540 1060 {lab=NCPD3}
N 1380 1150 1440 1150 {lab=D3}
N 1380 1650 1440 1650 {lab=D3}
N 1740 1030 1740 1060 {lab=NCPD4}
N 1740 1060 1740 1120 {lab=NCPD4}
N 1740 1060 1800 1060 {lab=NCPD4}
N 1640 1150 1700 1150 {lab=D4}
N 1640 1650 1700 1650 {lab=D4}
N 2000 1030 2000 1060 {lab=NCPD5}
N 2000 1060 2000 1120 {lab=NCPD5}
N 2000 1060 2060 1060 {lab=NCPD5}
N 1900 1150 1960 1150 {lab=D5}
N 1900 1650 1960 1650 {lab=D5}
N 300 1730 300 1800 {lab=NZN}
N 300 1800 500 1800 {lab=NZN}
N 500 1530 500 1800 {lab=NZN}
N 500 1800 700 1800 {lab=NZN}
N 700 1680 700 1800 {lab=NZN}
N 700 1800 960 1800 {lab=NZN}
N 960 1680 960 1800 {lab=NZN}
N 960 1800 1220 1800 {lab=NZN}
N 1220 1680 1220 1800 {lab=NZN}
N 1220 1800 1480 1800 {lab=NZN}
N 1480 1680 1480 1800 {lab=NZN}
N 1480 1800 1740 1800 {lab=NZN}
N 1740 1680 1740 1800 {lab=NZN}
N 1740 1800 2000 1800 {lab=NZN}
N 2000 1680 2000 1800 {lab=NZN}
N 700 1530 700 1560 {lab=NCND0}
N 700 1560 700 1620 {lab=NCND0}
N 700 1560 760 1560 {lab=NCND0}
N 960 1530 960 1560 {lab=NCND1}
N 960 1560 960 1620 {lab=NCND1}
N 960 1560 1020 1560 {lab=NCND1}
N 1220 1530 1220 1560 {lab=NCND2}
N 1220 1560 1220 1620 {lab=NCND2}
N 1220 1560 1280 1560 {lab=NCND2}
N 1480 1530 1480 1560 {lab=NCND3}
N 1480 1560 1480 1620 {lab=NCND3}
N 1480 1560 1540 1560 {lab=NCND3}
N 1740 1530 1740 1560 {lab=NCND4}
N 1740 1560 1740 1620 {lab=NCND4}
N 1740 1560 1800 1560 {lab=NCND4}
N 2000 1530 2000 1560 {lab=NCND5}
N 2000 1560 2000 1620 {lab=NCND5}
N 2000 1560 2060 1560 {lab=NCND5}
N 2000 -110 2000 -60 {lab=VSENSE}
N 2000 -60 2120 -60 {lab=VSENSE}
N 2000 230 2000 280 {lab=VSENSE}
N 2000 280 2120 280 {lab=VSENSE}
N 2120 -110 2120 -60 {lab=VSENSE}
N 2120 -60 2240 -60 {lab=VSENSE}
N 2120 230 2120 280 {lab=VSENSE}
N 2120 280 2240 280 {lab=VSENSE}
N 2240 -60 2240 220 {lab=VSENSE}
N 2240 220 2240 280 {lab=VSENSE}
N 2240 220 2380 220 {lab=VSENSE}
N 4300 -80 4300 -30 {lab=VSENSE}
N 2420 250 2420 320 {lab=NCT}
N 2420 320 2570 320 {lab=NCT}
N 2570 320 2570 370 {lab=NCT}
N 2570 320 2720 320 {lab=NCT}
N 2720 250 2720 320 {lab=NCT}
N 2640 -320 2640 -200 {lab=NC2}
N 2640 -320 2680 -320 {lab=NC2}
N 2640 -200 2720 -200 {lab=NC2}
N 2720 -290 2720 -200 {lab=NC2}
N 2720 -200 2720 190 {lab=NC2}
N 2620 220 2680 220 {lab=VCM}
N 3020 -290 3020 0 {lab=VST}
N 3020 0 3020 370 {lab=VST}
N 3020 0 3160 0 {lab=VST}
N 3160 -320 3160 0 {lab=VST}
N 3160 -320 3230 -320 {lab=VST}
C {lab_pin.sym} 20 400 0 1 {name=l0 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -500 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 400 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 560 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l5 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 580 220 0 1 {name=l6 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 860 400 0 1 {name=l7 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 860 220 0 1 {name=l8 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 580 -320 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -320 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 -320 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1000 -320 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -320 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 400 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -320 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 400 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2570 400 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 220 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -320 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2720 -320 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 -320 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3270 -320 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3270 400 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 40 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -400 0 1 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 400 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 160 300 0 0 {name=l32 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 860 500 0 1 {name=l33 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 620 560 0 0 {name=l34 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 620 280 0 1 {name=l35 sig_type=std_logic lab=NIP}
C {lab_pin.sym} 500 310 0 0 {name=l36 sig_type=std_logic lab=INP}
C {lab_pin.sym} 720 140 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -320 0 0 {name=l38 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 640 -380 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 40 0 0 {name=l40 sig_type=std_logic lab=VSU}
C {lab_pin.sym} 580 -200 0 1 {name=l41 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 900 280 0 1 {name=l42 sig_type=std_logic lab=NIN}
C {lab_pin.sym} 780 310 0 0 {name=l43 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1000 140 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -320 0 0 {name=l45 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 920 -380 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 40 0 0 {name=l47 sig_type=std_logic lab=VSU}
C {lab_pin.sym} 860 -200 0 1 {name=l48 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1360 280 0 1 {name=l49 sig_type=std_logic lab=NSP}
C {lab_pin.sym} 1220 -320 0 0 {name=l50 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 1240 310 0 0 {name=l51 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1420 0 0 1 {name=l52 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1660 280 0 1 {name=l53 sig_type=std_logic lab=NSN}
C {lab_pin.sym} 1520 -320 0 0 {name=l54 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 1540 310 0 0 {name=l55 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1720 0 0 1 {name=l56 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 860 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 1060 0 1 {name=l58 sig_type=std_logic lab=NCPD0}
C {lab_pin.sym} 600 1150 0 0 {name=l59 sig_type=std_logic lab=D0}
C {lab_pin.sym} 700 1150 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1060 0 1 {name=l61 sig_type=std_logic lab=NCPD1}
C {lab_pin.sym} 860 1150 0 0 {name=l62 sig_type=std_logic lab=D1}
C {lab_pin.sym} 960 1150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1060 0 1 {name=l64 sig_type=std_logic lab=NCPD2}
C {lab_pin.sym} 1120 1150 0 0 {name=l65 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 1150 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1060 0 1 {name=l67 sig_type=std_logic lab=NCPD3}
C {lab_pin.sym} 1380 1150 0 0 {name=l68 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1480 1150 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1060 0 1 {name=l70 sig_type=std_logic lab=NCPD4}
C {lab_pin.sym} 1640 1150 0 0 {name=l71 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1740 1150 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1060 0 1 {name=l73 sig_type=std_logic lab=NCPD5}
C {lab_pin.sym} 1900 1150 0 0 {name=l74 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2000 1150 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 1300 0 1 {name=l76 sig_type=std_logic lab=NZP}
C {lab_pin.sym} 500 900 0 0 {name=l77 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 200 1360 0 0 {name=l78 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 760 1560 0 1 {name=l79 sig_type=std_logic lab=NCND0}
C {lab_pin.sym} 600 1650 0 0 {name=l80 sig_type=std_logic lab=D0}
C {lab_pin.sym} 700 1650 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1560 0 1 {name=l82 sig_type=std_logic lab=NCND1}
C {lab_pin.sym} 860 1650 0 0 {name=l83 sig_type=std_logic lab=D1}
C {lab_pin.sym} 960 1650 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=l85 sig_type=std_logic lab=NCND2}
C {lab_pin.sym} 1120 1650 0 0 {name=l86 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 1650 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1560 0 1 {name=l88 sig_type=std_logic lab=NCND3}
C {lab_pin.sym} 1380 1650 0 0 {name=l89 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1480 1650 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1560 0 1 {name=l91 sig_type=std_logic lab=NCND4}
C {lab_pin.sym} 1640 1650 0 0 {name=l92 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1740 1650 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1560 0 1 {name=l94 sig_type=std_logic lab=NCND5}
C {lab_pin.sym} 1900 1650 0 0 {name=l95 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2000 1650 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 1800 0 1 {name=l97 sig_type=std_logic lab=NZN}
C {lab_pin.sym} 500 1400 0 0 {name=l98 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 2000 -220 0 0 {name=l99 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2000 120 0 0 {name=l100 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2240 60 0 1 {name=l101 sig_type=std_logic lab=VSENSE}
C {lab_pin.sym} 2720 320 0 1 {name=l102 sig_type=std_logic lab=NCT}
C {lab_pin.sym} 2480 400 0 0 {name=l103 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 2340 -200 0 0 {name=l104 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 2720 -200 0 1 {name=l105 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 2620 220 0 0 {name=l106 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2900 -320 0 0 {name=l107 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 2920 400 0 0 {name=l108 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3160 0 0 1 {name=l109 sig_type=std_logic lab=VST}
C {lab_pin.sym} 3170 400 0 0 {name=l110 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3270 0 0 1 {name=l111 sig_type=std_logic lab=VSU}
C {lab_pin.sym} 3500 -80 0 0 {name=l112 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3660 -80 0 0 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3820 -80 0 0 {name=l114 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 3980 -80 0 0 {name=l115 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 4140 -80 0 0 {name=l116 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 4300 -80 0 0 {name=l117 sig_type=std_logic lab=VSENSE}
C {lab_pin.sym} -200 -700 0 0 {name=l118 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -200 700 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1150 0 0 {name=MPPD0 w=1.3u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1120 0 1 {name=lpP0s sig_type=std_logic lab=NCPD0}
C {lab_pin.sym} 800 1180 0 1 {name=lpP0d sig_type=std_logic lab=NZP}
C {lab_pin.sym} 760 1150 0 0 {name=lpP0g sig_type=std_logic lab=DN0}
C {lab_pin.sym} 800 1150 0 1 {name=lpP0b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1150 0 0 {name=MPPD1 w=1.3u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1120 0 1 {name=lpP1s sig_type=std_logic lab=NCPD1}
C {lab_pin.sym} 1060 1180 0 1 {name=lpP1d sig_type=std_logic lab=NZP}
C {lab_pin.sym} 1020 1150 0 0 {name=lpP1g sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1060 1150 0 1 {name=lpP1b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1150 0 0 {name=MPPD2 w=1.3u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1120 0 1 {name=lpP2s sig_type=std_logic lab=NCPD2}
C {lab_pin.sym} 1320 1180 0 1 {name=lpP2d sig_type=std_logic lab=NZP}
C {lab_pin.sym} 1280 1150 0 0 {name=lpP2g sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1320 1150 0 1 {name=lpP2b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1150 0 0 {name=MPPD3 w=1.3u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1120 0 1 {name=lpP3s sig_type=std_logic lab=NCPD3}
C {lab_pin.sym} 1580 1180 0 1 {name=lpP3d sig_type=std_logic lab=NZP}
C {lab_pin.sym} 1540 1150 0 0 {name=lpP3g sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1580 1150 0 1 {name=lpP3b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1150 0 0 {name=MPPD4 w=1.3u l=0.13u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 1120 0 1 {name=lpP4s sig_type=std_logic lab=NCPD4}
C {lab_pin.sym} 1840 1180 0 1 {name=lpP4d sig_type=std_logic lab=NZP}
C {lab_pin.sym} 1800 1150 0 0 {name=lpP4g sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1840 1150 0 1 {name=lpP4b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1150 0 0 {name=MPPD5 w=1.3u l=0.13u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1120 0 1 {name=lpP5s sig_type=std_logic lab=NCPD5}
C {lab_pin.sym} 2100 1180 0 1 {name=lpP5d sig_type=std_logic lab=NZP}
C {lab_pin.sym} 2060 1150 0 0 {name=lpP5g sig_type=std_logic lab=DN5}
C {lab_pin.sym} 2100 1150 0 1 {name=lpP5b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1650 0 0 {name=MPND0 w=1.3u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 800 1620 0 1 {name=lpN0s sig_type=std_logic lab=NCND0}
C {lab_pin.sym} 800 1680 0 1 {name=lpN0d sig_type=std_logic lab=NZN}
C {lab_pin.sym} 760 1650 0 0 {name=lpN0g sig_type=std_logic lab=DN0}
C {lab_pin.sym} 800 1650 0 1 {name=lpN0b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1650 0 0 {name=MPND1 w=1.3u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1060 1620 0 1 {name=lpN1s sig_type=std_logic lab=NCND1}
C {lab_pin.sym} 1060 1680 0 1 {name=lpN1d sig_type=std_logic lab=NZN}
C {lab_pin.sym} 1020 1650 0 0 {name=lpN1g sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1060 1650 0 1 {name=lpN1b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1650 0 0 {name=MPND2 w=1.3u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1620 0 1 {name=lpN2s sig_type=std_logic lab=NCND2}
C {lab_pin.sym} 1320 1680 0 1 {name=lpN2d sig_type=std_logic lab=NZN}
C {lab_pin.sym} 1280 1650 0 0 {name=lpN2g sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1320 1650 0 1 {name=lpN2b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1650 0 0 {name=MPND3 w=1.3u l=0.13u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 1620 0 1 {name=lpN3s sig_type=std_logic lab=NCND3}
C {lab_pin.sym} 1580 1680 0 1 {name=lpN3d sig_type=std_logic lab=NZN}
C {lab_pin.sym} 1540 1650 0 0 {name=lpN3g sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1580 1650 0 1 {name=lpN3b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1650 0 0 {name=MPND4 w=1.3u l=0.13u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 1620 0 1 {name=lpN4s sig_type=std_logic lab=NCND4}
C {lab_pin.sym} 1840 1680 0 1 {name=lpN4d sig_type=std_logic lab=NZN}
C {lab_pin.sym} 1800 1650 0 0 {name=lpN4g sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1840 1650 0 1 {name=lpN4b sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1650 0 0 {name=MPND5 w=1.3u l=0.13u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2100 1620 0 1 {name=lpN5s sig_type=std_logic lab=NCND5}
C {lab_pin.sym} 2100 1680 0 1 {name=lpN5d sig_type=std_logic lab=NZN}
C {lab_pin.sym} 2060 1650 0 0 {name=lpN5g sig_type=std_logic lab=DN5}
C {lab_pin.sym} 2100 1650 0 1 {name=lpN5b sig_type=std_logic lab=VDDA}
T {complement PMOS beside each switch, bulk on VDDA, keeps the unit on above VCM at slow_cold} 680 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 440 820 0 0 {name=DISO model=isolbox l=20u w=30u spiceprefix=X}
C {lab_pin.sym} 440 760 0 0 {name=li1 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 440 820 0 0 {name=li2 sig_type=std_logic lab=NTAIL}
C {lab_pin.sym} 440 880 0 0 {name=li3 sig_type=std_logic lab=VSS}
T {input pair in its own p-well on NTAIL, so that no body effect raises its threshold and the tail stays saturated 50 mV below VCM at slow_cold. The isolation n-well is on NTAIL too, because on VDDA its 1 pF to the p-well cost the CMFB loop 20 deg} 380 920 0 0 0.2 0.2 {}
