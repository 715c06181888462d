v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -800 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -800 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=cl}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=trk}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=rgn}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=trimp}
C {iopin.sym} -800 -80 0 0 {name=p9 lab=trimn}
C {ipin.sym} -800 -40 0 0 {name=p10 lab=nbias}
C {ipin.sym} -800 80 0 0 {name=p13 lab=dump}
C {iopin.sym} -800 0 0 0 {name=p11 lab=vdda}
C {iopin.sym} -800 40 0 0 {name=p12 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -500 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=trimp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair: 40 um2 a device for 1.6 mV sigma} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair: 40 um2 a device for 1.6 mV sigma} 460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=0.5e-6 l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=trimp}
C {lab_pin.sym} 840 30 0 1 {name=l10 sig_type=std_logic lab=src}
T {degeneration 2k: trim current is worth i*R} 880 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R2 w=0.5e-6 l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l11 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 1260 30 0 1 {name=l12 sig_type=std_logic lab=src}
T {degeneration 2k: trim current is worth i*R} 1300 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch: four repeated devices a side} 1720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 30 0 1 {name=l19 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2120 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=emit}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 270 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 300 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 330 0 1 {name=l27 sig_type=std_logic lab=emit}
C {lab_pin.sym} 440 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 270 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 300 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 330 0 1 {name=l31 sig_type=std_logic lab=emit}
C {lab_pin.sym} 860 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 270 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 300 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 330 0 1 {name=l35 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1280 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 270 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 300 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 330 0 1 {name=l39 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1700 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 270 0 1 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 300 0 0 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 330 0 1 {name=l43 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2120 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M3 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=cl}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {load: triode in track, current source in regeneration; 6 um resets and tracks 26 fF of wiring} 40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=M4 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 600 0 0 {name=l50 sig_type=std_logic lab=cl}
C {lab_pin.sym} 440 570 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 600 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {load} 460 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=M5 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l53 sig_type=std_logic lab=src}
C {lab_pin.sym} 820 600 0 0 {name=l54 sig_type=std_logic lab=trk}
C {lab_pin.sym} 860 630 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {steering to the pair: 50 mV at slow} 880 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=M6 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l57 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1240 600 0 0 {name=l58 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 1280 630 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {steering to the latch} 1300 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=M7 w=48u l=1u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 600 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {tail: 24 units of the nbias diode, 48 uA, for gain 1.6 with the wider loads} 1720 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=M8 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l65 sig_type=std_logic lab=keep}
C {lab_pin.sym} 2080 600 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {keep-alive 0.5 uA: HBT self-heating stalls at zero current} 2140 645 0 0 0.15 0.15 {}
C {capa.sym} 0 900 0 0 {name=Cw1 m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 930 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire load: 26 fF drawn} 40 945 0 0 0.15 0.15 {}
C {capa.sym} 420 900 0 0 {name=Cw2 m=1 value=26f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 870 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 930 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire load: 26 fF drawn} 460 945 0 0 0.15 0.15 {}
C {capa.sym} 840 900 0 0 {name=Cw3 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 870 0 1 {name=l73 sig_type=std_logic lab=emit}
C {lab_pin.sym} 840 930 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire load: 13 fF drawn} 880 945 0 0 0.15 0.15 {}
C {capa.sym} 1260 900 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 870 0 1 {name=l75 sig_type=std_logic lab=src}
C {lab_pin.sym} 1260 930 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire load: 4 fF drawn} 1300 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M9 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l78 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 1230 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {parked tail: steered to vdda so the mirror and nbias see no step} 40 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=M10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l81 sig_type=std_logic lab=emit}
C {lab_pin.sym} 400 1200 0 0 {name=l82 sig_type=std_logic lab=dump}
C {lab_pin.sym} 440 1230 0 1 {name=l83 sig_type=std_logic lab=keep}
C {lab_pin.sym} 440 1200 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {keep-alive off while parked, so emit starts the first track where it does after a decision} 460 1245 0 0 0.15 0.15 {}
