v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=trim[4:0]}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=trk}
C {iopin.sym} -800 -320 0 0 {name=p3 lab=trimp}
C {iopin.sym} -800 -280 0 0 {name=p4 lab=trimn}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=nbias}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=vddd}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -500 -400 0 0 0.25 0.25 {}
T {offset binary: bit k steers 2^k units to trimp when set, else to trimn, plus one unit to trimn} -500 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {bit inverters} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MI0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MS0P w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=busp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=u0}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {steering, a cascode at vddd gate drive} 880 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MS0N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=busn}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MU0 w=0.4u l=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=u0}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit 0.17 uA, sized from the measured step} 1720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MS1P w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l29 sig_type=std_logic lab=busp}
C {lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 440 330 0 1 {name=l31 sig_type=std_logic lab=u1}
C {lab_pin.sym} 440 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MS1N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l33 sig_type=std_logic lab=busn}
C {lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 860 330 0 1 {name=l35 sig_type=std_logic lab=u1}
C {lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MU1 w=0.4u l=2.4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l37 sig_type=std_logic lab=u1}
C {lab_pin.sym} 1240 300 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l41 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1660 300 0 0 {name=l42 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1700 270 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1700 300 0 1 {name=l44 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l45 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2080 300 0 0 {name=l46 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 2120 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS2P w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=busp}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=u2}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MS2N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l53 sig_type=std_logic lab=busn}
C {lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 440 630 0 1 {name=l55 sig_type=std_logic lab=u2}
C {lab_pin.sym} 440 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MU2 w=0.4u l=2.4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l57 sig_type=std_logic lab=u2}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MI3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l61 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1280 570 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 600 0 1 {name=l64 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MI3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l65 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1660 600 0 0 {name=l66 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1700 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MS3P w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l69 sig_type=std_logic lab=busp}
C {lab_pin.sym} 2080 600 0 0 {name=l70 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 2120 630 0 1 {name=l71 sig_type=std_logic lab=u3}
C {lab_pin.sym} 2120 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MS3N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=busn}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=u3}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 900 0 0 {name=MU3 w=0.4u l=2.4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l77 sig_type=std_logic lab=u3}
C {lab_pin.sym} 400 900 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MI4P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l81 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 820 900 0 0 {name=l82 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 860 870 0 1 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 900 0 1 {name=l84 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=MI4N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l85 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1240 900 0 0 {name=l86 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1280 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 900 0 0 {name=MS4P w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l89 sig_type=std_logic lab=busp}
C {lab_pin.sym} 1660 900 0 0 {name=l90 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1700 930 0 1 {name=l91 sig_type=std_logic lab=u4}
C {lab_pin.sym} 1700 900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MS4N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l93 sig_type=std_logic lab=busn}
C {lab_pin.sym} 2080 900 0 0 {name=l94 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 2120 930 0 1 {name=l95 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2120 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MU4 w=0.4u l=2.4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=u4}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MU5 w=0.4u l=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l101 sig_type=std_logic lab=u5}
C {lab_pin.sym} 400 1200 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {half-code unit, always to trimn} 460 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MS5 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l105 sig_type=std_logic lab=busn}
C {lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 1230 0 1 {name=l107 sig_type=std_logic lab=u5}
C {lab_pin.sym} 860 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=MT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l109 sig_type=std_logic lab=trimp}
C {lab_pin.sym} 1240 1200 0 0 {name=l110 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1280 1230 0 1 {name=l111 sig_type=std_logic lab=busp}
C {lab_pin.sym} 1280 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {trim current only while trk is high} 1300 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=MT2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l113 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 1660 1200 0 0 {name=l114 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1700 1230 0 1 {name=l115 sig_type=std_logic lab=busn}
C {lab_pin.sym} 1700 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MV1P w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l117 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2080 1200 0 0 {name=l118 sig_type=std_logic lab=trk}
C {lab_pin.sym} 2120 1170 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 1200 0 1 {name=l120 sig_type=std_logic lab=vdda}
T {buses held at 0 V while trk is low} 2140 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MV1N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 sig_type=std_logic lab=trkb}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=trk}
C {lab_pin.sym} 20 1530 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=MT3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l125 sig_type=std_logic lab=busp}
C {lab_pin.sym} 400 1500 0 0 {name=l126 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 440 1530 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1500 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1500 0 0 {name=MT4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l129 sig_type=std_logic lab=busn}
C {lab_pin.sym} 820 1500 0 0 {name=l130 sig_type=std_logic lab=trkb}
C {lab_pin.sym} 860 1530 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
