v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=out}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outb}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=vdda}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {input inverter on vddd} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=outb}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pull-downs: 1.08 V gate drive at slow must beat the pMOS} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {cross-coupled loads, 1:4 against the pull-downs} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {MOS junction areas: kit pre-layout estimate (as=0)} -600 -500 0 0 0.25 0.25 {}
