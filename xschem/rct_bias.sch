v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -620 -560 1800 -560 {}
T {rct_bias.sch   constant-gm bias, start-up and VCM divider} -600 -620 0 0 0.6 0.6 {}
L 4 -620 -600 1800 -600 {}
T {start-up} -600 -470 0 0 0.5 0.5 {}
T {beta multiplier} 0 -470 0 0 0.5 0.5 {}
T {IBT sink} 980 -470 0 0 0.5 0.5 {}
T {VCM divider} 1380 -470 0 0 0.5 0.5 {}
N -600 -400 1600 -400 {lab=VDDA}
N -600 300 1720 300 {lab=VSS}
N -480 -310 -480 -400 {lab=VDDA}
N -480 -250 -480 -150 {lab=NST}
N -480 -90 -480 300 {lab=VSS}
N -520 -280 -560 -280 {lab=VBN}
N -560 -280 -560 -60 {lab=VBN}
N -520 -120 -560 -120 {lab=VBN}
N -480 -200 -320 -200 {lab=NST}
N -280 -230 -280 -250 {lab=VBP}
N -280 -250 380 -250 {lab=VBP}
N -280 -170 -280 -130 {lab=VBN}
N 380 -330 380 -400 {lab=VDDA}
N 380 -270 380 -150 {lab=VBP}
N 380 -210 460 -210 {lab=VBP}
N 460 -210 460 -300 {lab=VBP}
N 380 -90 380 30 {lab=ND2}
N 20 0 380 0 {lab=ND2}
N 260 30 260 0 {lab=ND2}
N 140 30 140 0 {lab=ND2}
N 20 30 20 0 {lab=ND2}
N 380 90 380 120 {lab=NSRC}
N 420 60 420 160 {lab=VBN}
N 260 90 260 120 {lab=NSRC}
N 300 60 300 160 {lab=VBN}
N 140 90 140 120 {lab=NSRC}
N 180 60 180 160 {lab=VBN}
N 20 90 20 120 {lab=NSRC}
N 60 60 60 160 {lab=VBN}
N 20 120 380 120 {lab=NSRC}
N 60 160 420 160 {lab=VBN}
N 20 120 20 190 {lab=NSRC}
N 20 250 20 300 {lab=VSS}
N 720 -330 720 -400 {lab=VDDA}
N 720 -270 720 -150 {lab=VC}
N 720 -90 720 30 {lab=VBN}
N 720 90 720 300 {lab=VSS}
N 720 -210 640 -210 {lab=VC}
N 640 -210 640 -120 {lab=VC}
N 720 -30 640 -30 {lab=VBN}
N 640 -30 640 60 {lab=VBN}
N 420 -300 680 -300 {lab=VBP}
N 420 -120 680 -120 {lab=VC}
N 420 60 680 60 {lab=VBN}
N 720 -30 1000 -30 {lab=VBN}
N 860 -30 860 -80 {lab=VBN}
N 800 -30 800 -10 {lab=VBN}
N 800 50 800 300 {lab=VSS}
N 1000 -240 1080 -240 {lab=VBN}
N 1000 -160 1080 -160 {lab=VBN}
N 1120 -210 1120 -190 {lab=NT1}
N 1000 -80 1080 -80 {lab=VBN}
N 1120 -130 1120 -110 {lab=NT2}
N 1000 0 1080 0 {lab=VBN}
N 1120 -50 1120 -30 {lab=NT3}
N 1000 80 1080 80 {lab=VBN}
N 1120 30 1120 50 {lab=NT4}
N 1000 -240 1000 80 {lab=VBN}
N 1120 110 1120 300 {lab=VSS}
N 1120 -270 1120 -340 {lab=IBT}
N 1120 -320 1220 -320 {lab=IBT}
N 1400 -400 1400 -230 {lab=VDDA}
N 1400 -170 1400 70 {lab=VCM}
N 1400 130 1400 300 {lab=VSS}
N 1600 -400 1600 -230 {lab=VDDA}
N 1600 -170 1600 70 {lab=VCM}
N 1600 130 1600 300 {lab=VSS}
N 1400 -50 1600 -50 {lab=VCM}
N 1600 -50 1780 -50 {lab=VCM}
N 1720 -50 1720 -30 {lab=VCM}
N 1720 30 1720 300 {lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 300 0 0 {name=p2 lab=VSS}
C {opin.sym} 860 -80 0 0 {name=p3 lab=VBN}
C {opin.sym} 1780 -50 0 0 {name=p4 lab=VCM}
C {iopin.sym} 1120 -340 0 0 {name=p5 lab=IBT}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -280 0 0 {name=MS1 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak pull-up, 0.25 uA at most once VBN is up} -470 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -120 0 0 {name=MS2 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pulls NST low once VBN rises} -470 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {injects into VBN while NST is high} -195 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 1 {name=MP2 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {32u/2u, low VSG for 1.08 V} 220 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 1 {name=MC2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode, keeps MN2's VDS off the supply} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 1 {name=MN2A w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {K = 4 separate MN1 units, because the kit's threshold moves with width} 60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 1 {name=MN2B w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 1 {name=MN2C w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 60 0 1 {name=MN2D w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 20 220 0 0 {name=RB w=1e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7.0 kohm, sets 10 uA at tt} -10 200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP1 w=32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=10.88p ad=10.88p ps=64.68u pd=64.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {matched to MP2} 740 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MC1 w=16u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {twice MC2, so MN2's drain sits below VBN} 740 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MN1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {op-amp mirror unit, 10 uA at tt} 740 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -240 0 0 {name=MT1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {five MN1 units in series, 1.9 uA at tt} 1200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=MT2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -80 0 0 {name=MT3 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MT4 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MT5 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RDT w=1e-6 l=778e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {200 kohm} 1385 -205 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RDB w=1e-6 l=778e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {200 kohm} 1385 95 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CVCM2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF to VDDA} 1610 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=CVCM1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF to VSS} 1610 150 0 0 0.2 0.2 {}
C {capa.sym} 800 20 0 0 {name=CWVBN value=50f m=1}
T {wire estimate} 810 80 0 0 0.2 0.2 {}
C {capa.sym} 1220 -290 0 0 {name=CWIBT value=50f m=1}
T {wire estimate} 1240 -345 0 0 0.2 0.2 {}
C {capa.sym} 1720 0 0 0 {name=CWVCM value=50f m=1}
T {wire estimate} 1730 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -560 -60 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -280 -130 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -480 -280 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -480 -120 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -240 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -80 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -400 -200 0 0 {name=w1 sig_type=std_logic lab=NST}
C {lab_wire.sym} 200 -250 0 0 {name=w2 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 540 -120 0 0 {name=w3 sig_type=std_logic lab=VC}
C {lab_wire.sym} 200 0 0 0 {name=w4 sig_type=std_logic lab=ND2}
C {lab_wire.sym} 200 120 0 0 {name=w5 sig_type=std_logic lab=NSRC}
C {lab_wire.sym} 1120 -200 0 0 {name=w6 sig_type=std_logic lab=NT1}
C {lab_wire.sym} 1120 -120 0 0 {name=w7 sig_type=std_logic lab=NT2}
C {lab_wire.sym} 1120 -40 0 0 {name=w8 sig_type=std_logic lab=NT3}
C {lab_wire.sym} 1120 40 0 0 {name=w9 sig_type=std_logic lab=NT4}
