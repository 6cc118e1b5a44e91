v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------\nrct_fbank.sch : slave capacitor bank, n units per LSB\n------------------------------------------------------------} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 40 0 0 {name=p2 lab=B}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -200 100 0 0 {name=p17 lab=VSS}
C {ipin.sym} -200 120 0 0 {name=p4 lab=D5}
C {ipin.sym} -200 160 0 0 {name=p5 lab=D4}
C {ipin.sym} -200 200 0 0 {name=p6 lab=D3}
C {ipin.sym} -200 240 0 0 {name=p7 lab=D2}
C {ipin.sym} -200 280 0 0 {name=p8 lab=D1}
C {ipin.sym} -200 320 0 0 {name=p9 lab=D0}
C {ipin.sym} -200 360 0 0 {name=p11 lab=DN5}
C {ipin.sym} -200 400 0 0 {name=p12 lab=DN4}
C {ipin.sym} -200 440 0 0 {name=p13 lab=DN3}
C {ipin.sym} -200 480 0 0 {name=p14 lab=DN2}
C {ipin.sym} -200 520 0 0 {name=p15 lab=DN1}
C {ipin.sym} -200 560 0 0 {name=p16 lab=DN0}
C {iopin.sym} -200 620 0 0 {name=p10 lab=n=1}
T {The last pin label (n=1) is the bank scale in units per LSB. It is emitted as a .subckt parameter, so every instance can set its own n.} -200 700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{42*n\} spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0_P sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l0_M sig_type=std_logic lab=B}
T {fixed 42 units per n} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CQ model=cap_cmim w=1.25e-6 l=1.25e-6 m=\{4*n\} spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l1_P sig_type=std_logic lab=A}
C {lab_pin.sym} 400 30 0 1 {name=l1_M sig_type=std_logic lab=B}
T {four quarter units per n, centre the slave on the master over the corners} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CD0 model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{1*n\} spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l2_P sig_type=std_logic lab=A}
C {lab_pin.sym} 800 30 0 1 {name=l2_M sig_type=std_logic lab=NBD0}
T {1 units per n} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MWD0 w=1.3u l=0.13u ng=1 m=\{1*n\} model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l3_D sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 1180 0 0 0 {name=l3_G sig_type=std_logic lab=D0}
C {lab_pin.sym} 1220 30 0 1 {name=l3_S sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 0 0 1 {name=l3_B sig_type=std_logic lab=VSS}
T {1.3u per unit, conducts below VCM} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CD1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{2*n\} spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l4_P sig_type=std_logic lab=A}
C {lab_pin.sym} 0 290 0 1 {name=l4_M sig_type=std_logic lab=NBD1}
T {2 units per n} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MWD1 w=1.3u l=0.13u ng=1 m=\{2*n\} model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 230 0 1 {name=l5_D sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 380 260 0 0 {name=l5_G sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 290 0 1 {name=l5_S sig_type=std_logic lab=B}
C {lab_pin.sym} 420 260 0 1 {name=l5_B sig_type=std_logic lab=VSS}
T {1.3u per unit, conducts below VCM} 380 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CD2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{4*n\} spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l6_P sig_type=std_logic lab=A}
C {lab_pin.sym} 800 290 0 1 {name=l6_M sig_type=std_logic lab=NBD2}
T {4 units per n} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MWD2 w=1.3u l=0.13u ng=1 m=\{4*n\} model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 230 0 1 {name=l7_D sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 1180 260 0 0 {name=l7_G sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 290 0 1 {name=l7_S sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 260 0 1 {name=l7_B sig_type=std_logic lab=VSS}
T {1.3u per unit, conducts below VCM} 1180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CD3 model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{8*n\} spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l8_P sig_type=std_logic lab=A}
C {lab_pin.sym} 0 550 0 1 {name=l8_M sig_type=std_logic lab=NBD3}
T {8 units per n} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MWD3 w=1.3u l=0.13u ng=1 m=\{8*n\} model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 490 0 1 {name=l9_D sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 380 520 0 0 {name=l9_G sig_type=std_logic lab=D3}
C {lab_pin.sym} 420 550 0 1 {name=l9_S sig_type=std_logic lab=B}
C {lab_pin.sym} 420 520 0 1 {name=l9_B sig_type=std_logic lab=VSS}
T {1.3u per unit, conducts below VCM} 380 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=CD4 model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{16*n\} spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l10_P sig_type=std_logic lab=A}
C {lab_pin.sym} 800 550 0 1 {name=l10_M sig_type=std_logic lab=NBD4}
T {16 units per n} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MWD4 w=1.3u l=0.13u ng=1 m=\{16*n\} model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 490 0 1 {name=l11_D sig_type=std_logic lab=NBD4}
C {lab_pin.sym} 1180 520 0 0 {name=l11_G sig_type=std_logic lab=D4}
C {lab_pin.sym} 1220 550 0 1 {name=l11_S sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 520 0 1 {name=l11_B sig_type=std_logic lab=VSS}
T {1.3u per unit, conducts below VCM} 1180 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CD5 model=cap_cmim w=2.5e-6 l=2.5e-6 m=\{32*n\} spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l12_P sig_type=std_logic lab=A}
C {lab_pin.sym} 0 810 0 1 {name=l12_M sig_type=std_logic lab=NBD5}
T {32 units per n} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=MWD5 w=1.3u l=0.13u ng=1 m=\{32*n\} model=sg13_lv_nmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 750 0 1 {name=l13_D sig_type=std_logic lab=NBD5}
C {lab_pin.sym} 380 780 0 0 {name=l13_G sig_type=std_logic lab=D5}
C {lab_pin.sym} 420 810 0 1 {name=l13_S sig_type=std_logic lab=B}
C {lab_pin.sym} 420 780 0 1 {name=l13_B sig_type=std_logic lab=VSS}
T {1.3u per unit, conducts below VCM} 380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPD0 w=1.3u l=0.13u ng=1 m=\{1*n\} model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 30 0 1 {name=l20_D sig_type=std_logic lab=NBD0}
C {lab_pin.sym} 1380 0 0 0 {name=l20_G sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1420 -30 0 1 {name=l20_S sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 0 0 1 {name=l20_B sig_type=std_logic lab=VDDA}
T {PMOS on the complement, bulk on VDDA, conducts above VCM} 1380 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPD1 w=1.3u l=0.13u ng=1 m=\{2*n\} model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 290 0 1 {name=l21_D sig_type=std_logic lab=NBD1}
C {lab_pin.sym} 580 260 0 0 {name=l21_G sig_type=std_logic lab=DN1}
C {lab_pin.sym} 620 230 0 1 {name=l21_S sig_type=std_logic lab=B}
C {lab_pin.sym} 620 260 0 1 {name=l21_B sig_type=std_logic lab=VDDA}
T {PMOS on the complement, bulk on VDDA, conducts above VCM} 580 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPD2 w=1.3u l=0.13u ng=1 m=\{4*n\} model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 290 0 1 {name=l22_D sig_type=std_logic lab=NBD2}
C {lab_pin.sym} 1380 260 0 0 {name=l22_G sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1420 230 0 1 {name=l22_S sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 260 0 1 {name=l22_B sig_type=std_logic lab=VDDA}
T {PMOS on the complement, bulk on VDDA, conducts above VCM} 1380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPD3 w=1.3u l=0.13u ng=1 m=\{8*n\} model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 550 0 1 {name=l23_D sig_type=std_logic lab=NBD3}
C {lab_pin.sym} 580 520 0 0 {name=l23_G sig_type=std_logic lab=DN3}
C {lab_pin.sym} 620 490 0 1 {name=l23_S sig_type=std_logic lab=B}
C {lab_pin.sym} 620 520 0 1 {name=l23_B sig_type=std_logic lab=VDDA}
T {PMOS on the complement, bulk on VDDA, conducts above VCM} 580 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MPD4 w=1.3u l=0.13u ng=1 m=\{16*n\} model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 550 0 1 {name=l24_D sig_type=std_logic lab=NBD4}
C {lab_pin.sym} 1380 520 0 0 {name=l24_G sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1420 490 0 1 {name=l24_S sig_type=std_logic lab=B}
C {lab_pin.sym} 1420 520 0 1 {name=l24_B sig_type=std_logic lab=VDDA}
T {PMOS on the complement, bulk on VDDA, conducts above VCM} 1380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPD5 w=1.3u l=0.13u ng=1 m=\{32*n\} model=sg13_lv_pmos spiceprefix=X as=0.442p ad=0.442p ps=3.28u pd=3.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 810 0 1 {name=l25_D sig_type=std_logic lab=NBD5}
C {lab_pin.sym} 580 780 0 0 {name=l25_G sig_type=std_logic lab=DN5}
C {lab_pin.sym} 620 750 0 1 {name=l25_S sig_type=std_logic lab=B}
C {lab_pin.sym} 620 780 0 1 {name=l25_B sig_type=std_logic lab=VDDA}
T {PMOS on the complement, bulk on VDDA, conducts above VCM} 580 850 0 0 0.2 0.2 {}
