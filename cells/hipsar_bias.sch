v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -800 -360 0 0 {name=p2 lab=nbias}
C {opin.sym} -800 -320 0 0 {name=p3 lab=pbias}
C {iopin.sym} -800 -280 0 0 {name=p4 lab=vdda}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -500 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=10u l=1u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {nbias diode: 5 fingers of 2u/1u, 2 uA each} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=nbias}
T {filter 5k: with 20k nbias took 50 ns to settle to 0.1 mV at fast} 460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {nbias filter cap, 0.5 pF} 880 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {one unit: 2 uA into the pbias diode} 1300 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {pbias diode, 2 uA} 1720 45 0 0 0.15 0.15 {}
