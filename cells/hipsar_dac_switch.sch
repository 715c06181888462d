v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ctl}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=bot}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vddd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -600 -500 0 0 0.25 0.25 {}
T {widths scale with the group: scale is the number of units} -600 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 w='max(0.6,scale*0.066)*1e-6' l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {vddd buffer: keeps the logic's load small} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M2 w='max(0.3,scale*0.033)*1e-6' l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 280 -500 0 0 {name=l6 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 320 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small input load for the logic} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M3 w='max(1.2,scale*0.2)*1e-6' l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l9 sig_type=std_logic lab=ctlf}
C {lab_pin.sym} 580 -500 0 0 {name=l10 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 620 -530 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 -500 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {drives the shifter, its boost and the gn pull-down} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=M4 w='max(0.6,scale*0.1)*1e-6' l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l13 sig_type=std_logic lab=ctlf}
C {lab_pin.sym} 880 -500 0 0 {name=l14 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 920 -470 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {ctlf pull-down, period 0 only} 940 -460 0 0 0.2 0.2 {}
C {cells/hipsar_level_shifter.sym} 0 -200 0 0 {name=x1}
C {lab_pin.sym} -60 -220 0 0 {name=l17 sig_type=std_logic lab=ctlf}
C {lab_pin.sym} 60 -220 0 1 {name=l18 sig_type=std_logic lab=lsout}
C {lab_pin.sym} 60 -200 0 1 {name=l19 sig_type=std_logic lab=lsoutb}
C {lab_pin.sym} 0 -260 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -260 0 0 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 0 -140 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M5 w='max(1.0,scale*0.25)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l23 sig_type=std_logic lab=lsoutb}
C {lab_pin.sym} 280 -200 0 0 {name=l24 sig_type=std_logic lab=ctlf}
C {lab_pin.sym} 320 -170 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {outb boost: the shifter's 4 um pull-down alone is too slow with the gp driver on outb} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=M6 w='max(0.5,scale*0.03)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -470 0 1 {name=l27 sig_type=std_logic lab=risem}
C {lab_pin.sym} 1180 -500 0 0 {name=l28 sig_type=std_logic lab=ctlf}
C {lab_pin.sym} 1220 -530 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 -500 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {outb pull-up for period 0, nearly off once ctlf is high} 1240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=M7 w='max(0.5,scale*0.03)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l31 sig_type=std_logic lab=lsoutb}
C {lab_pin.sym} 1480 -500 0 0 {name=l32 sig_type=std_logic lab=lsout}
C {lab_pin.sym} 1520 -530 0 1 {name=l33 sig_type=std_logic lab=risem}
C {lab_pin.sym} 1520 -500 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {in series with M6} 1540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M8 w='max(1.0,scale*0.22)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l35 sig_type=std_logic lab=gp}
C {lab_pin.sym} 580 -200 0 0 {name=l36 sig_type=std_logic lab=lsoutb}
C {lab_pin.sym} 620 -230 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -200 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {gp driver: the only pMOS on the rising edge} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=M9 w='max(0.3,scale*0.03)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 880 -200 0 0 {name=l40 sig_type=std_logic lab=lsoutb}
C {lab_pin.sym} 920 -170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {gp pull-down, period 0 only} 940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M10 w='max(1.0,scale*0.25)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 100 0 0 {name=l44 sig_type=std_logic lab=ctlf}
C {lab_pin.sym} 20 130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {gn falls straight from ctlf, ahead of outb and gp} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M11 w='max(0.3,scale*0.03)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l47 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 100 0 0 {name=l48 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 130 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l50 sig_type=std_logic lab=vss}
T {holds gn low with full vdda drive} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M12 w='max(0.3,scale*0.06)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l51 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 580 100 0 0 {name=l52 sig_type=std_logic lab=lsout}
C {lab_pin.sym} 620 70 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 100 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {weak pull-up: gn rises only after gp is low, in period 0} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=M13 w='max(0.3,scale*0.06)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l55 sig_type=std_logic lab=gn}
C {lab_pin.sym} 880 100 0 0 {name=l56 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 70 0 1 {name=l57 sig_type=std_logic lab=gnm}
C {lab_pin.sym} 920 100 0 1 {name=l58 sig_type=std_logic lab=vdda}
T {in series with M12} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M14 w='max(0.3,scale*0.3)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l59 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 400 0 0 {name=l60 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 430 0 1 {name=l61 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 400 0 1 {name=l62 sig_type=std_logic lab=vss}
T {vrefp switch: 0.15 ns with the 64 group at slow, 1.1 V of gate drive at 0.6 V} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M15 w='max(0.3,scale*0.15)*1e-6' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l63 sig_type=std_logic lab=bot}
C {lab_pin.sym} 580 400 0 0 {name=l64 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 430 0 1 {name=l65 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 620 400 0 1 {name=l66 sig_type=std_logic lab=vss}
T {vrefn switch: full vdda drive, also carries the return charge of other groups} 640 440 0 0 0.2 0.2 {}
