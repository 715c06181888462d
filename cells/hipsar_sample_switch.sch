v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=smp}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdda}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -600 -500 0 0 0.25 0.25 {}
C {cells/hipsar_level_shifter.sym} 0 -200 0 0 {name=x1}
C {lab_pin.sym} -60 -220 0 0 {name=l1 sig_type=std_logic lab=smp}
C {lab_pin.sym} 60 -220 0 1 {name=l2 sig_type=std_logic lab=lsout}
C {lab_pin.sym} 60 -200 0 1 {name=l3 sig_type=std_logic lab=lsoutb}
C {lab_pin.sym} 0 -260 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -260 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 0 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
T {out falls fast when smp falls, so the opening edge is taken from it} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=c0}
C {lab_pin.sym} 280 -200 0 0 {name=l8 sig_type=std_logic lab=lsout}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -200 0 1 {name=l10 sig_type=std_logic lab=vdda}
T {light load on the shifter's out} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l11 sig_type=std_logic lab=c0}
C {lab_pin.sym} 580 -200 0 0 {name=l12 sig_type=std_logic lab=lsout}
C {lab_pin.sym} 620 -170 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {light load on the shifter's out} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} 880 -200 0 0 {name=l16 sig_type=std_logic lab=c0}
C {lab_pin.sym} 920 -230 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -200 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {taper to the pg driver} 940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M4 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1180 -200 0 0 {name=l20 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1220 -170 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {taper to the pg driver} 1240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M5 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 100 0 0 {name=l24 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 70 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 100 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {pg driver for the 48 um gate} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M6 w=6u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 100 0 0 {name=l28 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {pg pull-down closes the switch, not critical} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M7 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=ng}
C {lab_pin.sym} 580 100 0 0 {name=l32 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 70 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 100 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {ng driver for the 8 um nMOS} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M8 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l35 sig_type=std_logic lab=ng}
C {lab_pin.sym} 880 100 0 0 {name=l36 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {ng follows pg: the pMOS opens first, so the well pull-up never fights the input} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M9 w=48u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 400 0 1 {name=l42 sig_type=std_logic lab=nw}
T {pMOS alone at slow from 1.0 to 1.5 V: 670 Ohm at most, with its well at the input} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M10 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l44 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 430 0 1 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {nMOS: conducts below 1.0 V at typical} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=M11 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l47 sig_type=std_logic lab=nw}
C {lab_pin.sym} -20 700 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 670 0 1 {name=l49 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 700 0 1 {name=l50 sig_type=std_logic lab=nw}
T {well to the input while sampling: no body effect on M9} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l51 sig_type=std_logic lab=nw}
C {lab_pin.sym} 580 700 0 0 {name=l52 sig_type=std_logic lab=ng}
C {lab_pin.sym} 620 670 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 700 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {well to vdda while holding: no forward junction when the top plate rises above the input} 640 740 0 0 0.2 0.2 {}
