v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=strobe}
C {opin.sym} -800 -280 0 0 {name=p4 lab=qp}
C {opin.sym} -800 -240 0 0 {name=p5 lab=qn}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=nbias}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=vdda}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -500 -400 0 0 0.25 0.25 {}
T {qp falls for inp above inn, both precharged high} -500 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small input pair for low kickback} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=qp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=qn}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {precharge} 40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l29 sig_type=std_logic lab=qn}
C {lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 440 270 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 300 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 860 270 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {x nodes precharged wide, before track starts} 880 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=M10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l37 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1240 300 0 0 {name=l38 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1280 270 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 300 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=M11 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l41 sig_type=std_logic lab=t}
C {lab_pin.sym} 1660 300 0 0 {name=l42 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1700 330 0 1 {name=l43 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1700 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M12 w=45u l=0.45u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l45 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2080 300 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {starved tail, 15 fingers, on only while deciding} 2140 345 0 0 0.15 0.15 {}
