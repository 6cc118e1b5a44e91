v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -200 1400 -200 {}
T {rct_comp.sch   double-tail comparator, swap muxes, hold latch} -400 -260 0 0 0.6 0.6 {}
L 4 -420 -240 1400 -240 {}
C {iopin.sym} -400 140 0 0 {name=p1 lab=VDDT}
C {iopin.sym} -400 180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 220 0 0 {name=p3 lab=VINT}
C {ipin.sym} -400 260 0 0 {name=p4 lab=VCOMP}
C {ipin.sym} -400 300 0 0 {name=p5 lab=CLKC}
C {ipin.sym} -400 340 0 0 {name=p6 lab=SW2}
C {ipin.sym} -400 380 0 0 {name=p7 lab=SW2N}
C {ipin.sym} -400 420 0 0 {name=p8 lab=PD}
C {opin.sym} -400 460 0 0 {name=p9 lab=OUT}
C {opin.sym} -400 500 0 0 {name=p10 lab=RSTI}
T {input swap mux} 0 140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MXA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 260 0 0 {name=l1 sig_type=std_logic lab=SW2N}
C {lab_pin.sym} 20 290 0 1 {name=l2 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 20 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=MXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 260 0 0 {name=l4 sig_type=std_logic lab=SW2}
C {lab_pin.sym} 360 290 0 1 {name=l5 sig_type=std_logic lab=VCOMP}
C {lab_pin.sym} 360 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MXC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 260 0 0 {name=l7 sig_type=std_logic lab=SW2}
C {lab_pin.sym} 700 290 0 1 {name=l8 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 700 260 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=MXD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 260 0 0 {name=l10 sig_type=std_logic lab=SW2N}
C {lab_pin.sym} 1040 290 0 1 {name=l11 sig_type=std_logic lab=VCOMP}
C {lab_pin.sym} 1040 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 20 230 20 200 {lab=INP}
N 20 200 360 200 {lab=INP}
N 360 200 360 230 {lab=INP}
C {lab_wire.sym} 190 200 0 0 {name=l13 sig_type=std_logic lab=INP}
N 700 230 700 200 {lab=INN}
N 700 200 1040 200 {lab=INN}
N 1040 200 1040 230 {lab=INN}
C {lab_wire.sym} 870 200 0 0 {name=l14 sig_type=std_logic lab=INN}
T {NMOS alone passes VDD/2 at slow_cold} -40 305 0 0 0.2 0.2 {}
T {equal to MXA} 300 305 0 0 0.2 0.2 {}
T {equal to MXA} 640 305 0 0 0.2 0.2 {}
T {equal to MXA} 980 305 0 0 0.2 0.2 {}
T {first stage} 0 400 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 660 0 0 {name=XCB VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 660 0 0 {name=l15 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 40 660 0 1 {name=l16 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 800 0 0 {name=MT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 520 0 0 {name=l17 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 700 490 0 1 {name=l18 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 700 520 0 1 {name=l19 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 660 0 0 {name=M1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 660 0 0 {name=l20 sig_type=std_logic lab=INP}
C {lab_pin.sym} 700 660 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 660 0 0 {name=M2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 520 0 0 {name=l22 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 1200 490 0 1 {name=l23 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1200 520 0 1 {name=l24 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 520 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 660 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 660 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 520 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 910 800 0 0 {name=l27 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 950 830 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 800 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 700 550 700 630 {lab=DP}
C {lab_wire.sym} 700 590 0 0 {name=l30 sig_type=std_logic lab=DP}
N 1200 550 1200 630 {lab=DN}
C {lab_wire.sym} 1200 590 0 0 {name=l31 sig_type=std_logic lab=DN}
N 700 690 700 720 {lab=NT1}
N 700 720 950 720 {lab=NT1}
N 1200 690 1200 720 {lab=NT1}
N 1200 720 950 720 {lab=NT1}
N 950 720 950 770 {lab=NT1}
C {lab_wire.sym} 825 720 0 0 {name=l32 sig_type=std_logic lab=NT1}
T {precharge} 780 510 0 0 0.2 0.2 {}
T {precharge} 1280 510 0 0 0.2 0.2 {}
T {small input load on VINT, offset swapped out} 780 650 0 0 0.2 0.2 {}
T {matched to M1} 1280 650 0 0 0.2 0.2 {}
T {tail, sets the integration speed} 1030 790 0 0 0.2 0.2 {}
T {latch stage} 0 920 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 1040 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 910 1040 0 0 {name=l33 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 950 1010 0 1 {name=l34 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 950 1040 0 1 {name=l35 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1180 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1180 0 0 {name=l36 sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 1180 0 1 {name=l37 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1180 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1180 0 0 {name=l38 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1200 1180 0 1 {name=l39 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1320 0 0 {name=l40 sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 1350 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1320 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1320 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 1320 0 0 {name=l43 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1200 1350 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 1320 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1320 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1320 0 0 {name=l46 sig_type=std_logic lab=DP}
C {lab_pin.sym} 360 1350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1320 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1320 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1500 1320 0 0 {name=l49 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1540 1350 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1320 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 950 1070 950 1110 {lab=NT2}
N 700 1150 700 1110 {lab=NT2}
N 700 1110 950 1110 {lab=NT2}
N 1200 1150 1200 1110 {lab=NT2}
N 1200 1110 950 1110 {lab=NT2}
C {lab_wire.sym} 825 1110 0 0 {name=l52 sig_type=std_logic lab=NT2}
N 700 1210 700 1250 {lab=QA}
N 700 1250 700 1290 {lab=QA}
N 360 1290 360 1250 {lab=QA}
N 360 1250 700 1250 {lab=QA}
C {lab_wire.sym} 530 1250 0 0 {name=l53 sig_type=std_logic lab=QA}
N 1200 1210 1200 1250 {lab=QB}
N 1200 1250 1200 1290 {lab=QB}
N 1540 1290 1540 1250 {lab=QB}
N 1540 1250 1200 1250 {lab=QB}
C {lab_wire.sym} 1370 1250 0 0 {name=l54 sig_type=std_logic lab=QB}
T {latch tail} 1030 1030 0 0 0.2 0.2 {}
T {cross-coupled pull-up} 780 1170 0 0 0.2 0.2 {}
T {cross-coupled pull-up} 1280 1170 0 0 0.2 0.2 {}
T {cross-coupled pull-down} 780 1310 0 0 0.2 0.2 {}
T {cross-coupled pull-down} 1280 1310 0 0 0.2 0.2 {}
T {reset and input of QA} 440 1310 0 0 0.2 0.2 {}
T {reset and input of QB} 1620 1310 0 0 0.2 0.2 {}
T {output swap mux and hold latch} 0 1440 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 1560 0 0 {name=XMS VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 1540 0 0 {name=l55 sig_type=std_logic lab=QA}
C {lab_pin.sym} -40 1580 0 0 {name=l56 sig_type=std_logic lab=QB}
C {lab_pin.sym} -40 1620 0 0 {name=l57 sig_type=std_logic lab=SW2}
C {lab_pin.sym} 40 1560 0 1 {name=l58 sig_type=std_logic lab=SET}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 340 1560 0 0 {name=XMR VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 300 1540 0 0 {name=l59 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 1580 0 0 {name=l60 sig_type=std_logic lab=QA}
C {lab_pin.sym} 300 1620 0 0 {name=l61 sig_type=std_logic lab=SW2}
C {lab_pin.sym} 380 1560 0 1 {name=l62 sig_type=std_logic lab=RESET}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 680 1560 0 0 {name=XNQ VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 620 1540 0 0 {name=l63 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 620 1580 0 0 {name=l64 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 740 1560 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1020 1560 0 0 {name=XNQB VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 1540 0 0 {name=l66 sig_type=std_logic lab=SET}
C {lab_pin.sym} 960 1580 0 0 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 1560 0 1 {name=l68 sig_type=std_logic lab=OUTB}
T {reset timing} 0 1700 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1820 0 0 {name=XDEC VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 1800 0 0 {name=l69 sig_type=std_logic lab=QA}
C {lab_pin.sym} -60 1840 0 0 {name=l70 sig_type=std_logic lab=QB}
C {lab_pin.sym} 60 1820 0 1 {name=l71 sig_type=std_logic lab=DEC}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 340 1820 0 0 {name=XRST VDD=VDDT VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1780 0 0 {name=l72 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 260 1820 0 0 {name=l73 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 260 1860 0 0 {name=l74 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 1820 0 1 {name=l75 sig_type=std_logic lab=RSTI}
