v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -200 1400 -200 {}
T {rct_tunecore.sch   master banks, mirror and reset switch} -400 -260 0 0 0.6 0.6 {}
L 4 -420 -240 1400 -240 {}
C {iopin.sym} -500 140 0 0 {name=p1 lab=VDDT}
C {iopin.sym} -500 180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 220 0 0 {name=p3 lab=VG}
C {ipin.sym} -500 260 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -500 300 0 0 {name=p5 lab=VR1}
C {iopin.sym} -500 340 0 0 {name=p6 lab=VCOMP}
C {iopin.sym} -500 380 0 0 {name=p7 lab=VINT}
C {ipin.sym} -500 420 0 0 {name=p8 lab=RSTI}
C {ipin.sym} -500 460 0 0 {name=p9 lab=SW1}
C {ipin.sym} -500 500 0 0 {name=p10 lab=SW1N}
C {ipin.sym} -500 540 0 0 {name=p11 lab=A0}
C {ipin.sym} -500 580 0 0 {name=p12 lab=A1}
C {ipin.sym} -500 620 0 0 {name=p13 lab=A2}
C {ipin.sym} -500 660 0 0 {name=p14 lab=A3}
C {ipin.sym} -500 700 0 0 {name=p15 lab=A4}
C {ipin.sym} -500 740 0 0 {name=p16 lab=A5}
C {ipin.sym} -500 780 0 0 {name=p17 lab=AN0}
C {ipin.sym} -500 820 0 0 {name=p18 lab=AN1}
C {ipin.sym} -500 860 0 0 {name=p19 lab=AN2}
C {ipin.sym} -500 900 0 0 {name=p20 lab=AN3}
C {ipin.sym} -500 940 0 0 {name=p21 lab=AN4}
C {ipin.sym} -500 980 0 0 {name=p22 lab=AN5}
C {ipin.sym} -500 1020 0 0 {name=p23 lab=B0}
C {ipin.sym} -500 1060 0 0 {name=p24 lab=B1}
C {ipin.sym} -500 1100 0 0 {name=p25 lab=B2}
C {ipin.sym} -500 1140 0 0 {name=p26 lab=B3}
C {ipin.sym} -500 1180 0 0 {name=p27 lab=B4}
C {ipin.sym} -500 1220 0 0 {name=p28 lab=B5}
C {ipin.sym} -500 1260 0 0 {name=p29 lab=BN0}
C {ipin.sym} -500 1300 0 0 {name=p30 lab=BN1}
C {ipin.sym} -500 1340 0 0 {name=p31 lab=BN2}
C {ipin.sym} -500 1380 0 0 {name=p32 lab=BN3}
C {ipin.sym} -500 1420 0 0 {name=p33 lab=BN4}
C {ipin.sym} -500 1460 0 0 {name=p34 lab=BN5}
C {ipin.sym} -500 1500 0 0 {name=p35 lab=BF}
C {ipin.sym} -500 1540 0 0 {name=p36 lab=BFN}
T {mirror, reference leg} 0 140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 300 0 0 {name=MPR_[1..4] l=15u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=5.1p ps=30.68u pd=30.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 270 0 1 {name=l1 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 40 300 0 0 {name=l2 sig_type=std_logic lab=VG}
C {lab_pin.sym} 80 300 0 1 {name=l3 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 440 0 0 {name=MKR_[1..4] l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 440 0 0 {name=l4 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 80 440 0 1 {name=l5 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 80 470 0 1 {name=l6 sig_type=std_logic lab=VR1}
N 80 330 80 370 {lab=NSR}
N 80 370 80 410 {lab=NSR}
C {lab_wire.sym} 80 370 0 0 {name=l7 sig_type=std_logic lab=NSR}
T {225 um2 unit, strong inversion} 160 290 0 0 0.2 0.2 {}
T {unit cascode, W/L 5 for headroom} 160 430 0 0 0.2 0.2 {}
T {mirror, comparison leg MP2} 800 140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 300 0 0 {name=MP2_[1..4] l=15u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=5.1p ps=30.68u pd=30.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 270 0 1 {name=l8 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 840 300 0 0 {name=l9 sig_type=std_logic lab=VG}
C {lab_pin.sym} 880 300 0 1 {name=l10 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 440 0 0 {name=MK2_[1..4] l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 840 440 0 0 {name=l11 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 880 440 0 1 {name=l12 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 880 470 0 1 {name=l13 sig_type=std_logic lab=VCOMP}
N 880 330 880 370 {lab=NS2}
N 880 370 880 410 {lab=NS2}
C {lab_wire.sym} 880 370 0 0 {name=l14 sig_type=std_logic lab=NS2}
T {225 um2 unit, strong inversion} 960 290 0 0 0.2 0.2 {}
T {unit cascode, W/L 5 for headroom} 960 430 0 0 0.2 0.2 {}
T {mirror, integrating leg MP1} 1600 140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 300 0 0 {name=MP1_1 l=15u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=5.1p ps=30.68u pd=30.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 270 0 1 {name=l15 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1640 300 0 0 {name=l16 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1680 300 0 1 {name=l17 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 440 0 0 {name=MK1_1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 440 0 0 {name=l18 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1680 440 0 1 {name=l19 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 1680 470 0 1 {name=l20 sig_type=std_logic lab=VINT}
N 1680 330 1680 370 {lab=NS1}
N 1680 370 1680 410 {lab=NS1}
C {lab_wire.sym} 1680 370 0 0 {name=l21 sig_type=std_logic lab=NS1}
T {225 um2 unit, strong inversion} 1760 290 0 0 0.2 0.2 {}
T {unit cascode, W/L 5 for headroom} 1760 430 0 0 0.2 0.2 {}
T {mirror, redundant leg MP3} 2400 140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 300 0 0 {name=MP3_1 l=15u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=5.1p ps=30.68u pd=30.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2480 270 0 1 {name=l22 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2440 300 0 0 {name=l23 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2480 300 0 1 {name=l24 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 440 0 0 {name=MK3A l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 440 0 0 {name=l25 sig_type=std_logic lab=VKA}
C {lab_pin.sym} 2480 440 0 1 {name=l26 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2480 470 0 1 {name=l27 sig_type=std_logic lab=VINT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 440 0 0 {name=MK3B l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2940 440 0 0 {name=l28 sig_type=std_logic lab=VKB}
C {lab_pin.sym} 2980 440 0 1 {name=l29 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 2980 470 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 2480 330 2480 370 {lab=NS3}
N 2480 370 2480 410 {lab=NS3}
N 2480 370 2980 370 {lab=NS3}
N 2980 370 2980 410 {lab=NS3}
C {lab_wire.sym} 2730 370 0 0 {name=l31 sig_type=std_logic lab=NS3}
T {225 um2 unit, strong inversion} 2560 290 0 0 0.2 0.2 {}
T {copy of the unit cascode, drain on VINT} 2560 430 0 0 0.2 0.2 {}
T {copy of the unit cascode, drain on VSS} 3060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 300 0 0 {name=MKAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3480 270 0 1 {name=l32 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 3440 300 0 0 {name=l33 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 3480 300 0 1 {name=l34 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 440 0 0 {name=MKA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3440 440 0 0 {name=l35 sig_type=std_logic lab=SW1}
C {lab_pin.sym} 3480 470 0 1 {name=l36 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3480 440 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 3480 330 3480 410 {lab=VKA}
C {lab_wire.sym} 3480 370 0 0 {name=l38 sig_type=std_logic lab=VKA}
T {turns MK3A off} 3560 290 0 0 0.2 0.2 {}
T {passes VCAS, no DC current} 3560 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 300 0 0 {name=MKBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3980 270 0 1 {name=l39 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 3940 300 0 0 {name=l40 sig_type=std_logic lab=SW1N}
C {lab_pin.sym} 3980 300 0 1 {name=l41 sig_type=std_logic lab=VDDT}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 440 0 0 {name=MKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3940 440 0 0 {name=l42 sig_type=std_logic lab=SW1N}
C {lab_pin.sym} 3980 470 0 1 {name=l43 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3980 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 3980 330 3980 410 {lab=VKB}
C {lab_wire.sym} 3980 370 0 0 {name=l45 sig_type=std_logic lab=VKB}
T {turns MK3B off} 4060 290 0 0 0.2 0.2 {}
T {passes VCAS, no DC current} 4060 430 0 0 0.2 0.2 {}
T {reset switch} 0 620 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 740 0 0 {name=MRS l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 710 0 1 {name=l46 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 40 740 0 0 {name=l47 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 80 770 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 740 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {I Ron under 1 mV with 2 uA} 160 730 0 0 0.2 0.2 {}
T {bank A, fixed 14 units, series switch always on (copy of bank B's)} 0 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1020 0 0 {name=MSAF_[1..14] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 990 0 1 {name=l50 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 40 1020 0 0 {name=l51 sig_type=std_logic lab=VDDT}
C {lab_pin.sym} 80 1020 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1180 0 0 {name=MGAF_[1..14] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 1180 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1180 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 1130 0 0 {name=CAF_[1..14] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 80 1050 80 1100 {lab=XAF_[1..14] bus=true}
N 80 1100 80 1150 {lab=XAF_[1..14] bus=true}
N 80 1100 240 1100 {lab=XAF_[1..14] bus=true}
C {lab_wire.sym} 170 1100 0 0 {name=l55 sig_type=std_logic lab=XAF_[1..14]}
N 80 1210 240 1210 {lab=VSS}
N 240 1210 240 1160 {lab=VSS}
C {lab_pin.sym} 240 1210 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 340 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 340 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 340 1170 0 0 0.2 0.2 {}
T {bank B, fixed 47 units} 0 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1520 0 0 {name=MSBF_[1..47] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 80 1490 0 1 {name=l57 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 40 1520 0 0 {name=l58 sig_type=std_logic lab=BF}
C {lab_pin.sym} 80 1520 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1680 0 0 {name=MGBF_[1..47] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 40 1680 0 0 {name=l60 sig_type=std_logic lab=BFN}
C {lab_pin.sym} 80 1680 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 240 1630 0 0 {name=CBF_[1..47] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 80 1550 80 1600 {lab=XBF_[1..47] bus=true}
N 80 1600 80 1650 {lab=XBF_[1..47] bus=true}
N 80 1600 240 1600 {lab=XBF_[1..47] bus=true}
C {lab_wire.sym} 170 1600 0 0 {name=l62 sig_type=std_logic lab=XBF_[1..47]}
N 80 1710 240 1710 {lab=VSS}
N 240 1710 240 1660 {lab=VSS}
C {lab_pin.sym} 240 1710 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 340 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 340 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 340 1670 0 0 0.2 0.2 {}
T {bank A, bit 0, 1 unit} 1400 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1020 0 0 {name=MSA0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 990 0 1 {name=l64 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1440 1020 0 0 {name=l65 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1480 1020 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1180 0 0 {name=MGA0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 1180 0 0 {name=l67 sig_type=std_logic lab=AN0}
C {lab_pin.sym} 1480 1180 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1640 1130 0 0 {name=CA0_1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 1480 1050 1480 1100 {lab=XA0_1}
N 1480 1100 1480 1150 {lab=XA0_1}
N 1480 1100 1640 1100 {lab=XA0_1}
C {lab_wire.sym} 1570 1100 0 0 {name=l69 sig_type=std_logic lab=XA0_1}
N 1480 1210 1640 1210 {lab=VSS}
N 1640 1210 1640 1160 {lab=VSS}
C {lab_pin.sym} 1640 1210 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 1740 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 1740 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 1740 1170 0 0 0.2 0.2 {}
T {bank B, bit 0, 1 unit} 1400 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1520 0 0 {name=MSB0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 1490 0 1 {name=l71 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 1440 1520 0 0 {name=l72 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1480 1520 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1680 0 0 {name=MGB0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1440 1680 0 0 {name=l74 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1480 1680 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1640 1630 0 0 {name=CB0_1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 1480 1550 1480 1600 {lab=XB0_1}
N 1480 1600 1480 1650 {lab=XB0_1}
N 1480 1600 1640 1600 {lab=XB0_1}
C {lab_wire.sym} 1570 1600 0 0 {name=l76 sig_type=std_logic lab=XB0_1}
N 1480 1710 1640 1710 {lab=VSS}
N 1640 1710 1640 1660 {lab=VSS}
C {lab_pin.sym} 1640 1710 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 1740 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 1740 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 1740 1670 0 0 0.2 0.2 {}
T {bank A, bit 1, 2 units} 2300 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1020 0 0 {name=MSA1_[1..2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 990 0 1 {name=l78 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 2340 1020 0 0 {name=l79 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2380 1020 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1180 0 0 {name=MGA1_[1..2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2340 1180 0 0 {name=l81 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 2380 1180 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2540 1130 0 0 {name=CA1_[1..2] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 2380 1050 2380 1100 {lab=XA1_[1..2] bus=true}
N 2380 1100 2380 1150 {lab=XA1_[1..2] bus=true}
N 2380 1100 2540 1100 {lab=XA1_[1..2] bus=true}
C {lab_wire.sym} 2470 1100 0 0 {name=l83 sig_type=std_logic lab=XA1_[1..2]}
N 2380 1210 2540 1210 {lab=VSS}
N 2540 1210 2540 1160 {lab=VSS}
C {lab_pin.sym} 2540 1210 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 2640 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 2640 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 2640 1170 0 0 0.2 0.2 {}
T {bank B, bit 1, 2 units} 2300 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1520 0 0 {name=MSB1_[1..2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 1490 0 1 {name=l85 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 2340 1520 0 0 {name=l86 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2380 1520 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1680 0 0 {name=MGB1_[1..2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2340 1680 0 0 {name=l88 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 2380 1680 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2540 1630 0 0 {name=CB1_[1..2] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 2380 1550 2380 1600 {lab=XB1_[1..2] bus=true}
N 2380 1600 2380 1650 {lab=XB1_[1..2] bus=true}
N 2380 1600 2540 1600 {lab=XB1_[1..2] bus=true}
C {lab_wire.sym} 2470 1600 0 0 {name=l90 sig_type=std_logic lab=XB1_[1..2]}
N 2380 1710 2540 1710 {lab=VSS}
N 2540 1710 2540 1660 {lab=VSS}
C {lab_pin.sym} 2540 1710 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 2640 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 2640 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 2640 1670 0 0 0.2 0.2 {}
T {bank A, bit 2, 4 units} 3200 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1020 0 0 {name=MSA2_[1..4] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3280 990 0 1 {name=l92 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 3240 1020 0 0 {name=l93 sig_type=std_logic lab=A2}
C {lab_pin.sym} 3280 1020 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1180 0 0 {name=MGA2_[1..4] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3240 1180 0 0 {name=l95 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 3280 1180 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3440 1130 0 0 {name=CA2_[1..4] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 3280 1050 3280 1100 {lab=XA2_[1..4] bus=true}
N 3280 1100 3280 1150 {lab=XA2_[1..4] bus=true}
N 3280 1100 3440 1100 {lab=XA2_[1..4] bus=true}
C {lab_wire.sym} 3370 1100 0 0 {name=l97 sig_type=std_logic lab=XA2_[1..4]}
N 3280 1210 3440 1210 {lab=VSS}
N 3440 1210 3440 1160 {lab=VSS}
C {lab_pin.sym} 3440 1210 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 3540 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 3540 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 3540 1170 0 0 0.2 0.2 {}
T {bank B, bit 2, 4 units} 3200 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1520 0 0 {name=MSB2_[1..4] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3280 1490 0 1 {name=l99 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 3240 1520 0 0 {name=l100 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3280 1520 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1680 0 0 {name=MGB2_[1..4] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3240 1680 0 0 {name=l102 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 3280 1680 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3440 1630 0 0 {name=CB2_[1..4] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 3280 1550 3280 1600 {lab=XB2_[1..4] bus=true}
N 3280 1600 3280 1650 {lab=XB2_[1..4] bus=true}
N 3280 1600 3440 1600 {lab=XB2_[1..4] bus=true}
C {lab_wire.sym} 3370 1600 0 0 {name=l104 sig_type=std_logic lab=XB2_[1..4]}
N 3280 1710 3440 1710 {lab=VSS}
N 3440 1710 3440 1660 {lab=VSS}
C {lab_pin.sym} 3440 1710 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 3540 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 3540 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 3540 1670 0 0 0.2 0.2 {}
T {bank A, bit 3, 8 units} 4100 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1020 0 0 {name=MSA3_[1..8] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4180 990 0 1 {name=l106 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 4140 1020 0 0 {name=l107 sig_type=std_logic lab=A3}
C {lab_pin.sym} 4180 1020 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1180 0 0 {name=MGA3_[1..8] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4140 1180 0 0 {name=l109 sig_type=std_logic lab=AN3}
C {lab_pin.sym} 4180 1180 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4340 1130 0 0 {name=CA3_[1..8] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 4180 1050 4180 1100 {lab=XA3_[1..8] bus=true}
N 4180 1100 4180 1150 {lab=XA3_[1..8] bus=true}
N 4180 1100 4340 1100 {lab=XA3_[1..8] bus=true}
C {lab_wire.sym} 4270 1100 0 0 {name=l111 sig_type=std_logic lab=XA3_[1..8]}
N 4180 1210 4340 1210 {lab=VSS}
N 4340 1210 4340 1160 {lab=VSS}
C {lab_pin.sym} 4340 1210 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 4440 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 4440 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 4440 1170 0 0 0.2 0.2 {}
T {bank B, bit 3, 8 units} 4100 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1520 0 0 {name=MSB3_[1..8] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4180 1490 0 1 {name=l113 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 4140 1520 0 0 {name=l114 sig_type=std_logic lab=B3}
C {lab_pin.sym} 4180 1520 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1680 0 0 {name=MGB3_[1..8] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4140 1680 0 0 {name=l116 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 4180 1680 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4340 1630 0 0 {name=CB3_[1..8] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 4180 1550 4180 1600 {lab=XB3_[1..8] bus=true}
N 4180 1600 4180 1650 {lab=XB3_[1..8] bus=true}
N 4180 1600 4340 1600 {lab=XB3_[1..8] bus=true}
C {lab_wire.sym} 4270 1600 0 0 {name=l118 sig_type=std_logic lab=XB3_[1..8]}
N 4180 1710 4340 1710 {lab=VSS}
N 4340 1710 4340 1660 {lab=VSS}
C {lab_pin.sym} 4340 1710 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 4440 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 4440 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 4440 1670 0 0 0.2 0.2 {}
T {bank A, bit 4, 16 units} 5000 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 1020 0 0 {name=MSA4_[1..16] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5080 990 0 1 {name=l120 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 5040 1020 0 0 {name=l121 sig_type=std_logic lab=A4}
C {lab_pin.sym} 5080 1020 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 1180 0 0 {name=MGA4_[1..16] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5040 1180 0 0 {name=l123 sig_type=std_logic lab=AN4}
C {lab_pin.sym} 5080 1180 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5240 1130 0 0 {name=CA4_[1..16] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 5080 1050 5080 1100 {lab=XA4_[1..16] bus=true}
N 5080 1100 5080 1150 {lab=XA4_[1..16] bus=true}
N 5080 1100 5240 1100 {lab=XA4_[1..16] bus=true}
C {lab_wire.sym} 5170 1100 0 0 {name=l125 sig_type=std_logic lab=XA4_[1..16]}
N 5080 1210 5240 1210 {lab=VSS}
N 5240 1210 5240 1160 {lab=VSS}
C {lab_pin.sym} 5240 1210 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 5340 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 5340 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 5340 1170 0 0 0.2 0.2 {}
T {bank B, bit 4, 16 units} 5000 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 1520 0 0 {name=MSB4_[1..16] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5080 1490 0 1 {name=l127 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 5040 1520 0 0 {name=l128 sig_type=std_logic lab=B4}
C {lab_pin.sym} 5080 1520 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 1680 0 0 {name=MGB4_[1..16] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5040 1680 0 0 {name=l130 sig_type=std_logic lab=BN4}
C {lab_pin.sym} 5080 1680 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5240 1630 0 0 {name=CB4_[1..16] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 5080 1550 5080 1600 {lab=XB4_[1..16] bus=true}
N 5080 1600 5080 1650 {lab=XB4_[1..16] bus=true}
N 5080 1600 5240 1600 {lab=XB4_[1..16] bus=true}
C {lab_wire.sym} 5170 1600 0 0 {name=l132 sig_type=std_logic lab=XB4_[1..16]}
N 5080 1710 5240 1710 {lab=VSS}
N 5240 1710 5240 1660 {lab=VSS}
C {lab_pin.sym} 5240 1710 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 5340 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 5340 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 5340 1670 0 0 0.2 0.2 {}
T {bank A, bit 5, 32 units} 5900 900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 1020 0 0 {name=MSA5_[1..32] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5980 990 0 1 {name=l134 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 5940 1020 0 0 {name=l135 sig_type=std_logic lab=A5}
C {lab_pin.sym} 5980 1020 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 1180 0 0 {name=MGA5_[1..32] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5940 1180 0 0 {name=l137 sig_type=std_logic lab=AN5}
C {lab_pin.sym} 5980 1180 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6140 1130 0 0 {name=CA5_[1..32] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 5980 1050 5980 1100 {lab=XA5_[1..32] bus=true}
N 5980 1100 5980 1150 {lab=XA5_[1..32] bus=true}
N 5980 1100 6140 1100 {lab=XA5_[1..32] bus=true}
C {lab_wire.sym} 6070 1100 0 0 {name=l139 sig_type=std_logic lab=XA5_[1..32]}
N 5980 1210 6140 1210 {lab=VSS}
N 6140 1210 6140 1160 {lab=VSS}
C {lab_pin.sym} 6140 1210 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 6240 1010 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 6240 1120 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 6240 1170 0 0 0.2 0.2 {}
T {bank B, bit 5, 32 units} 5900 1400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 1520 0 0 {name=MSB5_[1..32] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5980 1490 0 1 {name=l141 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 5940 1520 0 0 {name=l142 sig_type=std_logic lab=B5}
C {lab_pin.sym} 5980 1520 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 1680 0 0 {name=MGB5_[1..32] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5940 1680 0 0 {name=l144 sig_type=std_logic lab=BN5}
C {lab_pin.sym} 5980 1680 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6140 1630 0 0 {name=CB5_[1..32] model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
N 5980 1550 5980 1600 {lab=XB5_[1..32] bus=true}
N 5980 1600 5980 1650 {lab=XB5_[1..32] bus=true}
N 5980 1600 6140 1600 {lab=XB5_[1..32] bus=true}
C {lab_wire.sym} 6070 1600 0 0 {name=l146 sig_type=std_logic lab=XB5_[1..32]}
N 5980 1710 6140 1710 {lab=VSS}
N 6140 1710 6140 1660 {lab=VSS}
C {lab_pin.sym} 6140 1710 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {series switch: 0.5 um, Ron C under 1 ns at slow_cold} 6240 1510 0 0 0.2 0.2 {}
T {unit, about 10 fF; one switch pair per unit} 6240 1620 0 0 0.2 0.2 {}
T {ground switch: same junction as the series one} 6240 1670 0 0 0.2 0.2 {}
