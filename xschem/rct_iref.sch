v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -520 2600 -520 {}
T {rct_iref.sch   master reference current and comparison voltage} -400 -580 0 0 0.6 0.6 {}
L 4 -420 -560 2600 -560 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=VDDT}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 20 280 0 0 {name=p3 lab=IBT}
C {ipin.sym} -380 -360 0 0 {name=p4 lab=EN}
C {ipin.sym} -380 -320 0 0 {name=p5 lab=ENB}
C {opin.sym} 2000 200 0 0 {name=p6 lab=VG}
C {iopin.sym} 440 840 0 0 {name=p7 lab=VR1}
C {iopin.sym} 740 840 0 0 {name=p8 lab=VCOMP}
C {opin.sym} 2600 220 0 0 {name=p9 lab=VCAS}
T {tail bias from IBT} -80 -200 0 0 0.4 0.4 {}
L 4 -80 -160 360 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {W/L 2, IBT diode} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=MBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls VBT up in power-down} 100 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cuts IBT in power-down} -40 245 0 0 0.2 0.2 {}
N -20 0 -40 0 {lab=VBT}
N -40 0 -40 60 {lab=VBT}
N -40 60 20 60 {lab=VBT}
N 20 30 20 60 {lab=VBT}
N 20 60 160 60 {lab=VBT}
N 160 30 160 60 {lab=VBT}
N 20 60 20 170 {lab=VBT}
N 160 60 260 60 {lab=VBT}
C {lab_pin.sym} 260 60 0 1 {name=l1 sig_type=std_logic lab=VBT}
N 20 230 20 280 {lab=IBT}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 160 -30 0 0 {name=l4 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 160 0 0 1 {name=l5 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 20 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=EN}
T {OTA, PMOS pair into mirrored NMOS diodes} 380 -200 0 0 0.4 0.4 {}
L 4 380 -160 1200 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MT3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MT4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {four copies of MBD, 4 IBT of tail for slew} 380 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 0 0 0 {name=l9 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 440 -30 0 0 {name=l10 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 440 0 0 1 {name=l11 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 540 -30 0 0 {name=l13 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 540 0 0 1 {name=l14 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 600 0 0 0 {name=l15 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 640 -30 0 0 {name=l16 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 640 0 0 1 {name=l17 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 740 -30 0 0 {name=l19 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 740 0 0 1 {name=l20 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=MIA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {W/L 1, strong inversion, sets loop gm} 380 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 160 0 1 {name=MIB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MIA} 680 205 0 0 0.2 0.2 {}
N 440 30 440 80 {lab=VTAIL}
N 540 30 540 80 {lab=VTAIL}
N 640 30 640 80 {lab=VTAIL}
N 740 30 740 80 {lab=VTAIL}
N 440 80 540 80 {lab=VTAIL}
N 540 80 640 80 {lab=VTAIL}
N 640 80 660 80 {lab=VTAIL}
N 740 80 660 80 {lab=VTAIL}
N 440 80 440 130 {lab=VTAIL}
N 660 80 660 130 {lab=VTAIL}
C {lab_pin.sym} 440 160 0 1 {name=l21 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 660 160 0 0 {name=l22 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 400 160 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 700 160 0 1 {name=l24 sig_type=std_logic lab=VR1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 1 {name=MNA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long diode loads} 420 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 190 440 240 {lab=NA}
N 440 240 440 290 {lab=NA}
N 480 320 500 320 {lab=NA}
N 500 320 500 240 {lab=NA}
N 500 240 440 240 {lab=NA}
N 660 190 660 240 {lab=NB}
N 660 240 660 290 {lab=NB}
N 620 320 600 320 {lab=NB}
N 600 320 600 240 {lab=NB}
N 600 240 660 240 {lab=NB}
C {lab_pin.sym} 440 350 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 350 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 320 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode of the output mirror} 820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPO l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MPC, pulls VG up} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 440 0 0 {name=MNC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNA} 820 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=MNO l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MNB, pulls VG down} 1120 485 0 0 0.2 0.2 {}
N 840 0 820 0 {lab=NC}
N 820 0 820 60 {lab=NC}
N 820 60 880 60 {lab=NC}
N 880 30 880 60 {lab=NC}
N 880 60 1000 60 {lab=NC}
N 1000 30 1000 60 {lab=NC}
N 1000 60 1060 60 {lab=NC}
N 1060 60 1060 0 {lab=NC}
N 1060 0 1080 0 {lab=NC}
N 880 60 880 410 {lab=NC}
N 500 320 500 440 {lab=NA}
N 500 440 840 440 {lab=NA}
N 600 320 600 520 {lab=NB}
N 600 520 1060 520 {lab=NB}
N 1060 520 1060 440 {lab=NB}
N 1060 440 1080 440 {lab=NB}
N 1120 30 1120 200 {lab=VG}
N 1120 200 1120 410 {lab=VG}
C {lab_pin.sym} 880 -30 0 0 {name=l29 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 880 0 0 1 {name=l30 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1000 -30 0 0 {name=l31 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1000 0 0 1 {name=l32 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1120 -30 0 0 {name=l33 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1120 0 0 1 {name=l34 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 880 470 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 470 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 440 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l39 sig_type=std_logic lab=EN}
T {turns MPO off in power-down} 940 80 0 0 0.2 0.2 {}
T {mirror gate and start-up} 1240 -200 0 0 0.4 0.4 {}
L 4 1240 -160 2140 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls VG up in power-down} 1260 45 0 0 0.2 0.2 {}
C {capa.sym} 1400 290 0 0 {name=CWG value=20f m=1}
T {mirror gate strap} 1360 335 0 0 0.2 0.2 {}
N 1120 200 1320 200 {lab=VG}
N 1320 200 1400 200 {lab=VG}
N 1400 200 1460 200 {lab=VG}
N 1460 200 1880 200 {lab=VG}
N 1880 200 2000 200 {lab=VG}
N 1320 30 1320 200 {lab=VG}
N 1400 200 1400 260 {lab=VG}
C {lab_pin.sym} 1320 -30 0 0 {name=l40 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1320 0 0 1 {name=l41 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1280 0 0 0 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1400 320 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {probe, unit W/L on VG} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 360 0 1 {name=MSD l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long for matching} 1500 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 360 0 0 {name=MSM l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=MBU l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IBT/4 threshold} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 360 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 360 0 0 {name=MBK l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {booster switch} 1880 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 480 0 0 {name=MBC l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {20 x MCN, 20 uA} 1880 525 0 0 0.2 0.2 {}
N 1480 0 1460 0 {lab=VG}
N 1460 0 1460 200 {lab=VG}
N 1520 30 1520 300 {lab=NSP}
N 1520 300 1520 330 {lab=NSP}
N 1560 360 1580 360 {lab=NSP}
N 1580 360 1580 300 {lab=NSP}
N 1580 300 1520 300 {lab=NSP}
N 1580 360 1620 360 {lab=NSP}
N 1660 30 1660 260 {lab=VBST}
N 1660 260 1660 330 {lab=VBST}
N 1760 260 1760 330 {lab=VBST}
N 1660 260 1760 260 {lab=VBST}
N 1760 260 1820 260 {lab=VBST}
N 1820 260 1820 360 {lab=VBST}
N 1820 360 1840 360 {lab=VBST}
N 1880 330 1880 200 {lab=VG}
N 1880 390 1880 450 {lab=NBK}
C {lab_pin.sym} 1520 -30 0 0 {name=l44 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1520 0 0 1 {name=l45 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1660 -30 0 0 {name=l46 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1660 0 0 1 {name=l47 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1520 390 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 390 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 360 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 510 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 390 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 360 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 360 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 480 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 360 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l57 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1720 360 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1840 480 0 0 {name=l59 sig_type=std_logic lab=NCB}
T {holds the booster off} 1700 405 0 0 0.2 0.2 {}
T {MBK sinks 20 uA from VG while the probe carries less than IBT/4.} 1500 600 0 0 0.2 0.2 {}
T {The probe sits on VG itself, because VR1 lags the gate by the cascode recovery.} 1500 630 0 0 0.2 0.2 {}
T {cascode bias} 2200 -200 0 0 0.4 0.4 {}
L 4 2200 -160 2640 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half of MBD} 2160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 360 0 1 {name=MCN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 360 0 0 {name=MCS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copy of MCN} 2360 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MCE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 120 0 0 {name=MCB l=7u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {W/L 1/7 sets 0.3 V across the mirror} 2360 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 360 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {parks VCAS low} 2480 405 0 0 0.2 0.2 {}
N 2220 30 2220 300 {lab=NCB}
N 2220 300 2220 330 {lab=NCB}
N 2260 360 2280 360 {lab=NCB}
N 2280 360 2280 300 {lab=NCB}
N 2280 300 2220 300 {lab=NCB}
N 2280 360 2320 360 {lab=NCB}
C {lab_pin.sym} 2280 300 0 1 {name=l60 sig_type=std_logic lab=NCB}
N 2360 30 2360 90 {lab=NCE}
N 2320 120 2300 120 {lab=VCAS}
N 2300 120 2300 220 {lab=VCAS}
N 2300 220 2360 220 {lab=VCAS}
N 2360 150 2360 220 {lab=VCAS}
N 2360 220 2360 330 {lab=VCAS}
N 2360 220 2480 220 {lab=VCAS}
N 2480 220 2480 330 {lab=VCAS}
N 2480 220 2600 220 {lab=VCAS}
C {lab_pin.sym} 2220 -30 0 0 {name=l61 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2220 0 0 1 {name=l62 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2360 -30 0 0 {name=l63 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2360 0 0 1 {name=l64 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2360 120 0 1 {name=l65 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2220 390 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 360 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 390 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 360 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 390 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 360 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l72 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2320 0 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2440 360 0 0 {name=l74 sig_type=std_logic lab=ENB}
T {VREF divider, VDDT/3} -80 760 0 0 0.4 0.4 {}
L 4 -80 800 360 800 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RD1 w=1e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {three equal devices} 20 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 980 0 0 {name=RD2 w=1e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=RD3 w=1e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1200 0 0 {name=MDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {opens the foot, VREF rises} -60 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 850 0 0 {name=l75 sig_type=std_logic lab=VDDT}
N 0 910 0 950 {lab=NDM}
N 0 1010 0 1030 {lab=VREF}
N 0 1030 0 1050 {lab=VREF}
N 0 1030 120 1030 {lab=VREF}
C {lab_pin.sym} 120 1030 0 1 {name=l76 sig_type=std_logic lab=VREF}
N 0 1110 0 1170 {lab=NDB}
C {lab_pin.sym} 0 1230 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 1200 0 0 {name=l79 sig_type=std_logic lab=EN}
T {R1 and R2, 4951 ohm units} 380 760 0 0 0.4 0.4 {}
L 4 380 800 1380 800 {}
C {sg13g2_pr/rppd.sym} 440 900 0 0 {name=R1_1 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 980 0 0 {name=R1_2 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1060 0 0 {name=R1_3 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1140 0 0 {name=R1_4 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1220 0 0 {name=R1_5 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1300 0 0 {name=R1_6 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1380 0 0 {name=R1_7 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1460 0 0 {name=R1_8 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1540 0 0 {name=R1_9 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1620 0 0 {name=R1_10 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 1700 0 0 {name=R1_11 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1700 2 0 {name=R1_12 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1620 2 0 {name=R1_13 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1540 2 0 {name=R1_14 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1460 2 0 {name=R1_15 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1380 2 0 {name=R1_16 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1300 2 0 {name=R1_17 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 540 1220 2 0 {name=R1_18 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 440 840 440 870 {lab=VR1}
N 440 930 440 950 {lab=NR1_1}
N 440 1010 440 1030 {lab=NR1_2}
N 440 1090 440 1110 {lab=NR1_3}
N 440 1170 440 1190 {lab=NR1_4}
N 440 1250 440 1270 {lab=NR1_5}
N 440 1330 440 1350 {lab=NR1_6}
N 440 1410 440 1430 {lab=NR1_7}
N 440 1490 440 1510 {lab=NR1_8}
N 440 1570 440 1590 {lab=NR1_9}
N 440 1650 440 1670 {lab=NR1_10}
N 440 1730 440 1750 {lab=NR1_11}
N 440 1750 540 1750 {lab=NR1_11}
N 540 1750 540 1730 {lab=NR1_11}
N 540 1670 540 1650 {lab=NR1_12}
N 540 1590 540 1570 {lab=NR1_13}
N 540 1510 540 1490 {lab=NR1_14}
N 540 1430 540 1410 {lab=NR1_15}
N 540 1350 540 1330 {lab=NR1_16}
N 540 1270 540 1250 {lab=NR1_17}
C {lab_pin.sym} 540 1190 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {18 units, R2/R1 = 25/18} 420 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 900 0 0 {name=R2_1 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 980 0 0 {name=R2_2 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1060 0 0 {name=R2_3 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1140 0 0 {name=R2_4 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1220 0 0 {name=R2_5 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1300 0 0 {name=R2_6 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1380 0 0 {name=R2_7 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1460 0 0 {name=R2_8 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1540 0 0 {name=R2_9 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1620 0 0 {name=R2_10 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 1700 0 0 {name=R2_11 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1700 2 0 {name=R2_12 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1620 2 0 {name=R2_13 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1540 2 0 {name=R2_14 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1460 2 0 {name=R2_15 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1380 2 0 {name=R2_16 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1300 2 0 {name=R2_17 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1220 2 0 {name=R2_18 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1140 2 0 {name=R2_19 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 1060 2 0 {name=R2_20 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 980 2 0 {name=R2_21 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 900 2 0 {name=R2_22 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 940 900 0 0 {name=R2_23 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 940 980 0 0 {name=R2_24 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 940 1060 0 0 {name=R2_25 w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 740 840 740 870 {lab=VCOMP}
N 740 930 740 950 {lab=NR2_1}
N 740 1010 740 1030 {lab=NR2_2}
N 740 1090 740 1110 {lab=NR2_3}
N 740 1170 740 1190 {lab=NR2_4}
N 740 1250 740 1270 {lab=NR2_5}
N 740 1330 740 1350 {lab=NR2_6}
N 740 1410 740 1430 {lab=NR2_7}
N 740 1490 740 1510 {lab=NR2_8}
N 740 1570 740 1590 {lab=NR2_9}
N 740 1650 740 1670 {lab=NR2_10}
N 740 1730 740 1750 {lab=NR2_11}
N 740 1750 840 1750 {lab=NR2_11}
N 840 1750 840 1730 {lab=NR2_11}
N 840 1670 840 1650 {lab=NR2_12}
N 840 1590 840 1570 {lab=NR2_13}
N 840 1510 840 1490 {lab=NR2_14}
N 840 1430 840 1410 {lab=NR2_15}
N 840 1350 840 1330 {lab=NR2_16}
N 840 1270 840 1250 {lab=NR2_17}
N 840 1190 840 1170 {lab=NR2_18}
N 840 1110 840 1090 {lab=NR2_19}
N 840 1030 840 1010 {lab=NR2_20}
N 840 950 840 930 {lab=NR2_21}
N 840 870 840 850 {lab=NR2_22}
N 840 850 940 850 {lab=NR2_22}
N 940 850 940 870 {lab=NR2_22}
N 940 930 940 950 {lab=NR2_23}
N 940 1010 940 1030 {lab=NR2_24}
C {lab_pin.sym} 940 1090 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 740 840 1100 840 {lab=VCOMP}
N 1100 840 1200 840 {lab=VCOMP}
T {25 units, 124 kohm at tt, centred with the slave over the corners} 720 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CVC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF against comparator kickback} 1060 945 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=CWC value=10f m=1}
N 1100 840 1100 870 {lab=VCOMP}
N 1200 840 1200 870 {lab=VCOMP}
C {lab_pin.sym} 1100 930 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 930 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {VCOMP wire} 1160 945 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 80 0 1 {name=l84 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 500 240 0 1 {name=l85 sig_type=std_logic lab=NA}
C {lab_pin.sym} 600 240 0 1 {name=l86 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 60 0 1 {name=l87 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1580 300 0 1 {name=l88 sig_type=std_logic lab=NSP}
C {lab_pin.sym} 1820 260 0 1 {name=l89 sig_type=std_logic lab=VBST}
C {lab_pin.sym} 1880 390 0 1 {name=l90 sig_type=std_logic lab=NBK}
C {lab_pin.sym} 2360 30 0 1 {name=l91 sig_type=std_logic lab=NCE}
C {lab_pin.sym} 0 910 0 1 {name=l92 sig_type=std_logic lab=NDM}
C {lab_pin.sym} 0 1170 0 1 {name=l93 sig_type=std_logic lab=NDB}
