v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=park}
C {opin.sym} -800 -320 0 0 {name=p3 lab=cl}
C {opin.sym} -800 -280 0 0 {name=p4 lab=trk}
C {opin.sym} -800 -240 0 0 {name=p5 lab=rgn}
C {opin.sym} -800 -200 0 0 {name=p6 lab=strobe}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=nbias}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vdda}
C {iopin.sym} -800 -80 0 0 {name=p9 lab=vddd}
C {iopin.sym} -800 -40 0 0 {name=p10 lab=vss}
T {MOS junction areas: kit pre-layout estimate (as=0)} -500 -400 0 0 0.25 0.25 {}
T {cascoded shifters: only their fast falling edges time a phase} -500 -360 0 0 0.25 0.25 {}
T {clk edges reach vdda as pulses that flip trk and rgn, so both edges are fast} -500 -320 0 0 0.25 0.25 {}
T {delay-line taps drive small gates only} -500 -280 0 0 0.25 0.25 {}
T {park holds trk, rgn and the strobe low, while trkf, rgnf and cl keep running} -500 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {delay line: minimum pMOS, unstarved rising edges} 40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MD1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum nMOS above the starving device} 460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MD1S w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {starved from nbias, so the taps follow the process} 880 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MD2P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MD2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MD2S w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MD3P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MD3N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l29 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 440 330 0 1 {name=l31 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 440 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MD3S w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l33 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MD4P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l37 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1240 300 0 0 {name=l38 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1280 330 0 1 {name=l39 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1280 300 0 1 {name=l40 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MD4N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l41 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1660 300 0 0 {name=l42 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1700 330 0 1 {name=l43 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 1700 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MD4S w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l45 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 2080 300 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MD5P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MD5N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l53 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 400 600 0 0 {name=l54 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 440 630 0 1 {name=l55 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 440 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MD5S w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l57 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MD6P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1240 600 0 0 {name=l62 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1280 630 0 1 {name=l63 sig_type=std_logic lab=dl6}
C {lab_pin.sym} 1280 600 0 1 {name=l64 sig_type=std_logic lab=vddd}
T {t2 tap: track starts about 1.6 ns after clk at slow} 1300 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MD6N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l65 sig_type=std_logic lab=dl6}
C {lab_pin.sym} 1660 600 0 0 {name=l66 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1700 630 0 1 {name=l67 sig_type=std_logic lab=dn6}
C {lab_pin.sym} 1700 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MD6S w=4u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l69 sig_type=std_logic lab=dn6}
C {lab_pin.sym} 2080 600 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vddd}
T {clkb for the rising-edge pulse} 40 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l77 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 400 900 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 930 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MN1PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l81 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 900 0 0 {name=l82 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 930 0 1 {name=l83 sig_type=std_logic lab=N1_x}
C {lab_pin.sym} 860 900 0 1 {name=l84 sig_type=std_logic lab=vddd}
T {set pulse: clk rising to dl4 rising} 880 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=MN1PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l85 sig_type=std_logic lab=N1_x}
C {lab_pin.sym} 1240 900 0 0 {name=l86 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1280 930 0 1 {name=l87 sig_type=std_logic lab=prise}
C {lab_pin.sym} 1280 900 0 1 {name=l88 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=MN1NA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l89 sig_type=std_logic lab=prise}
C {lab_pin.sym} 1660 900 0 0 {name=l90 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1700 930 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MN1NB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l93 sig_type=std_logic lab=prise}
C {lab_pin.sym} 2080 900 0 0 {name=l94 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 2120 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MN2PA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=N2_x}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vddd}
T {reset pulse: clk falling to dl5 rising} 40 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MN2PB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l101 sig_type=std_logic lab=N2_x}
C {lab_pin.sym} 400 1200 0 0 {name=l102 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 440 1230 0 1 {name=l103 sig_type=std_logic lab=pfall}
C {lab_pin.sym} 440 1200 0 1 {name=l104 sig_type=std_logic lab=vddd}
T {2 um: the reset pulse times regeneration at slow} 460 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MN2NA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l105 sig_type=std_logic lab=pfall}
C {lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 1230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MN2NB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l109 sig_type=std_logic lab=pfall}
C {lab_pin.sym} 1240 1200 0 0 {name=l110 sig_type=std_logic lab=dl5}
C {lab_pin.sym} 1280 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=ML1IP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1660 1200 0 0 {name=l114 sig_type=std_logic lab=prise}
C {lab_pin.sym} 1700 1230 0 1 {name=l115 sig_type=std_logic lab=L1_inb}
C {lab_pin.sym} 1700 1200 0 1 {name=l116 sig_type=std_logic lab=vddd}
T {cascoded shifter: set pulse to setb} 1720 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=ML1IN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l117 sig_type=std_logic lab=L1_inb}
C {lab_pin.sym} 2080 1200 0 0 {name=l118 sig_type=std_logic lab=prise}
C {lab_pin.sym} 2120 1230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=ML1DB w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 sig_type=std_logic lab=L1_nb}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=prise}
C {lab_pin.sym} 20 1530 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=vss}
T {thin-oxide pull-down, small input load} 40 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=ML1CB w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l125 sig_type=std_logic lab=setb}
C {lab_pin.sym} 400 1500 0 0 {name=l126 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 1530 0 1 {name=l127 sig_type=std_logic lab=L1_nb}
C {lab_pin.sym} 440 1500 0 1 {name=l128 sig_type=std_logic lab=vss}
T {12 um cascode gated at vddd: fast fall at slow} 460 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=ML1DA w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l129 sig_type=std_logic lab=L1_na}
C {lab_pin.sym} 820 1500 0 0 {name=l130 sig_type=std_logic lab=L1_inb}
C {lab_pin.sym} 860 1530 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1500 0 0 {name=ML1CA w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l133 sig_type=std_logic lab=prv}
C {lab_pin.sym} 1240 1500 0 0 {name=l134 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 1530 0 1 {name=l135 sig_type=std_logic lab=L1_na}
C {lab_pin.sym} 1280 1500 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1500 0 0 {name=ML1PB w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 1500 0 0 {name=l138 sig_type=std_logic lab=prv}
C {lab_pin.sym} 1700 1530 0 1 {name=l139 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1700 1500 0 1 {name=l140 sig_type=std_logic lab=vdda}
T {cross-coupled pull-up, weak: the output falls fast} 1720 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=ML1PA w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l141 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 1500 0 0 {name=l142 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2120 1530 0 1 {name=l143 sig_type=std_logic lab=prv}
C {lab_pin.sym} 2120 1500 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=ML2IP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=pfall}
C {lab_pin.sym} 20 1830 0 1 {name=l147 sig_type=std_logic lab=L2_inb}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=ML2IN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l149 sig_type=std_logic lab=L2_inb}
C {lab_pin.sym} 400 1800 0 0 {name=l150 sig_type=std_logic lab=pfall}
C {lab_pin.sym} 440 1830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=ML2DB w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l153 sig_type=std_logic lab=L2_nb}
C {lab_pin.sym} 820 1800 0 0 {name=l154 sig_type=std_logic lab=pfall}
C {lab_pin.sym} 860 1830 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1800 0 1 {name=l156 sig_type=std_logic lab=vss}
T {5 um: resb starts regeneration, the critical edge} 880 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=ML2CB w=20u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l157 sig_type=std_logic lab=resb}
C {lab_pin.sym} 1240 1800 0 0 {name=l158 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 1830 0 1 {name=l159 sig_type=std_logic lab=L2_nb}
C {lab_pin.sym} 1280 1800 0 1 {name=l160 sig_type=std_logic lab=vss}
T {20 um cascode: resb falls 0.26 ns after clk at slow} 1300 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=ML2DA w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 1 {name=l161 sig_type=std_logic lab=L2_na}
C {lab_pin.sym} 1660 1800 0 0 {name=l162 sig_type=std_logic lab=L2_inb}
C {lab_pin.sym} 1700 1830 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1800 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=ML2CA w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l165 sig_type=std_logic lab=pfv}
C {lab_pin.sym} 2080 1800 0 0 {name=l166 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 1830 0 1 {name=l167 sig_type=std_logic lab=L2_na}
C {lab_pin.sym} 2120 1800 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=ML2PB w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2100 0 0 {name=l170 sig_type=std_logic lab=pfv}
C {lab_pin.sym} 20 2130 0 1 {name=l171 sig_type=std_logic lab=resb}
C {lab_pin.sym} 20 2100 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2100 0 0 {name=ML2PA w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 2100 0 0 {name=l174 sig_type=std_logic lab=resb}
C {lab_pin.sym} 440 2130 0 1 {name=l175 sig_type=std_logic lab=pfv}
C {lab_pin.sym} 440 2100 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2100 0 0 {name=ML3IP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=l177 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 2100 0 0 {name=l178 sig_type=std_logic lab=trwn}
C {lab_pin.sym} 860 2130 0 1 {name=l179 sig_type=std_logic lab=L3_inb}
C {lab_pin.sym} 860 2100 0 1 {name=l180 sig_type=std_logic lab=vddd}
T {track window shifter: trwb low from t2} 880 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2100 0 0 {name=ML3IN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 1 {name=l181 sig_type=std_logic lab=L3_inb}
C {lab_pin.sym} 1240 2100 0 0 {name=l182 sig_type=std_logic lab=trwn}
C {lab_pin.sym} 1280 2130 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2100 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2100 0 0 {name=ML3DB w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 1 {name=l185 sig_type=std_logic lab=L3_nb}
C {lab_pin.sym} 1660 2100 0 0 {name=l186 sig_type=std_logic lab=trwn}
C {lab_pin.sym} 1700 2130 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2100 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=ML3CB w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l189 sig_type=std_logic lab=trwv}
C {lab_pin.sym} 2080 2100 0 0 {name=l190 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2120 2130 0 1 {name=l191 sig_type=std_logic lab=L3_nb}
C {lab_pin.sym} 2120 2100 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=ML3DA w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 sig_type=std_logic lab=L3_na}
C {lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=L3_inb}
C {lab_pin.sym} 20 2430 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2400 0 0 {name=ML3CA w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l197 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 400 2400 0 0 {name=l198 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 2430 0 1 {name=l199 sig_type=std_logic lab=L3_na}
C {lab_pin.sym} 440 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2400 0 0 {name=ML3PB w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 2400 0 0 {name=l202 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 860 2430 0 1 {name=l203 sig_type=std_logic lab=trwv}
C {lab_pin.sym} 860 2400 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2400 0 0 {name=ML3PA w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 2400 0 0 {name=l206 sig_type=std_logic lab=trwv}
C {lab_pin.sym} 1280 2430 0 1 {name=l207 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 1280 2400 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2400 0 0 {name=MV1P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l209 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 2400 0 0 {name=l210 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1700 2430 0 1 {name=l211 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1700 2400 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {4 um: setp also drives the cl and pgb pull-downs} 1720 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=MV1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l213 sig_type=std_logic lab=setp}
C {lab_pin.sym} 2080 2400 0 0 {name=l214 sig_type=std_logic lab=setb}
C {lab_pin.sym} 2120 2430 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2400 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MV2P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l217 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2700 0 0 {name=l218 sig_type=std_logic lab=resb}
C {lab_pin.sym} 20 2730 0 1 {name=l219 sig_type=std_logic lab=resp}
C {lab_pin.sym} 20 2700 0 1 {name=l220 sig_type=std_logic lab=vdda}
T {resp: active-high reset pulse} 40 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2700 0 0 {name=MV2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2670 0 1 {name=l221 sig_type=std_logic lab=resp}
C {lab_pin.sym} 400 2700 0 0 {name=l222 sig_type=std_logic lab=resb}
C {lab_pin.sym} 440 2730 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2700 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2700 0 0 {name=MI3P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2670 0 1 {name=l225 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 2700 0 0 {name=l226 sig_type=std_logic lab=dl6}
C {lab_pin.sym} 860 2730 0 1 {name=l227 sig_type=std_logic lab=trwn}
C {lab_pin.sym} 860 2700 0 1 {name=l228 sig_type=std_logic lab=vddd}
T {trwn: the t2 tap drives one small gate} 880 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2700 0 0 {name=MI3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2670 0 1 {name=l229 sig_type=std_logic lab=trwn}
C {lab_pin.sym} 1240 2700 0 0 {name=l230 sig_type=std_logic lab=dl6}
C {lab_pin.sym} 1280 2730 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2700 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2700 0 0 {name=ML4IP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 1 {name=l233 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1660 2700 0 0 {name=l234 sig_type=std_logic lab=park}
C {lab_pin.sym} 1700 2730 0 1 {name=l235 sig_type=std_logic lab=L4_inb}
C {lab_pin.sym} 1700 2700 0 1 {name=l236 sig_type=std_logic lab=vddd}
T {park shifter: parkv falls fast when park ends} 1720 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=ML4IN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=l237 sig_type=std_logic lab=L4_inb}
C {lab_pin.sym} 2080 2700 0 0 {name=l238 sig_type=std_logic lab=park}
C {lab_pin.sym} 2120 2730 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2700 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=ML4DB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l241 sig_type=std_logic lab=L4_nb}
C {lab_pin.sym} -20 3000 0 0 {name=l242 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 3030 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l244 sig_type=std_logic lab=vss}
T {park start is not timed: small pull-down} 40 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=ML4CB w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 1 {name=l245 sig_type=std_logic lab=nparkv}
C {lab_pin.sym} 400 3000 0 0 {name=l246 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 440 3030 0 1 {name=l247 sig_type=std_logic lab=L4_nb}
C {lab_pin.sym} 440 3000 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=ML4DA w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 1 {name=l249 sig_type=std_logic lab=L4_na}
C {lab_pin.sym} 820 3000 0 0 {name=l250 sig_type=std_logic lab=L4_inb}
C {lab_pin.sym} 860 3030 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3000 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3000 0 0 {name=ML4CA w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 1 {name=l253 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 1240 3000 0 0 {name=l254 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 3030 0 1 {name=l255 sig_type=std_logic lab=L4_na}
C {lab_pin.sym} 1280 3000 0 1 {name=l256 sig_type=std_logic lab=vss}
T {12 um cascode: the tail is back within 0.4 ns of park falling at slow} 1300 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3000 0 0 {name=ML4PB w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l257 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 3000 0 0 {name=l258 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 1700 3030 0 1 {name=l259 sig_type=std_logic lab=nparkv}
C {lab_pin.sym} 1700 3000 0 1 {name=l260 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=ML4PA w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l261 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 3000 0 0 {name=l262 sig_type=std_logic lab=nparkv}
C {lab_pin.sym} 2120 3030 0 1 {name=l263 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 2120 3000 0 1 {name=l264 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MF1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l265 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3300 0 0 {name=l266 sig_type=std_logic lab=setb}
C {lab_pin.sym} 20 3330 0 1 {name=l267 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 20 3300 0 1 {name=l268 sig_type=std_logic lab=vdda}
T {free-running trk copy for the cl driver} 40 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3300 0 0 {name=MF3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3270 0 1 {name=l269 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 400 3300 0 0 {name=l270 sig_type=std_logic lab=resp}
C {lab_pin.sym} 440 3330 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3300 0 1 {name=l272 sig_type=std_logic lab=vss}
T {cleared by the reset pulse} 460 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3300 0 0 {name=MF5 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3270 0 1 {name=l273 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 3300 0 0 {name=l274 sig_type=std_logic lab=resb}
C {lab_pin.sym} 860 3330 0 1 {name=l275 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 860 3300 0 1 {name=l276 sig_type=std_logic lab=vdda}
T {free-running rgn copy, never parked: cl keeps switching} 880 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3300 0 0 {name=MF7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 1 {name=l277 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 1240 3300 0 0 {name=l278 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1280 3330 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3300 0 1 {name=l280 sig_type=std_logic lab=vss}
T {cleared by the set pulse} 1300 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3300 0 0 {name=MK1P w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 1 {name=l281 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 3300 0 0 {name=l282 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 1700 3330 0 1 {name=l283 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 1700 3300 0 1 {name=l284 sig_type=std_logic lab=vdda}
T {weak keepers between the pulses} 1720 3345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3300 0 0 {name=MK1N w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 1 {name=l285 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 2080 3300 0 0 {name=l286 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 2120 3330 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3300 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MK2P w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l289 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3600 0 0 {name=l290 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 20 3630 0 1 {name=l291 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 20 3600 0 1 {name=l292 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3600 0 0 {name=MK2N w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3570 0 1 {name=l293 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 400 3600 0 0 {name=l294 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 440 3630 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3600 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3600 0 0 {name=MT1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3570 0 1 {name=l297 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 3600 0 0 {name=l298 sig_type=std_logic lab=setb}
C {lab_pin.sym} 860 3630 0 1 {name=l299 sig_type=std_logic lab=tu}
C {lab_pin.sym} 860 3600 0 1 {name=l300 sig_type=std_logic lab=vdda}
T {trk set at clk rising} 880 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3600 0 0 {name=MT2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3570 0 1 {name=l301 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1240 3600 0 0 {name=l302 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 1280 3630 0 1 {name=l303 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1280 3600 0 1 {name=l304 sig_type=std_logic lab=vdda}
T {park blocks the set} 1300 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3600 0 0 {name=MT3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 1 {name=l305 sig_type=std_logic lab=trk}
C {lab_pin.sym} 1660 3600 0 0 {name=l306 sig_type=std_logic lab=resp}
C {lab_pin.sym} 1700 3630 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3600 0 1 {name=l308 sig_type=std_logic lab=vss}
T {trk cleared at clk falling} 1720 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3600 0 0 {name=MT4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=l309 sig_type=std_logic lab=trk}
C {lab_pin.sym} 2080 3600 0 0 {name=l310 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 2120 3630 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3600 0 1 {name=l312 sig_type=std_logic lab=vss}
T {park holds trk low: tail off the input pair} 2140 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MT5 w=16u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l313 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3900 0 0 {name=l314 sig_type=std_logic lab=resb}
C {lab_pin.sym} 20 3930 0 1 {name=l315 sig_type=std_logic lab=ru}
C {lab_pin.sym} 20 3900 0 1 {name=l316 sig_type=std_logic lab=vdda}
T {16 um: rgn rises 0.24 ns after resb at slow} 40 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3900 0 0 {name=MT6 w=16u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3870 0 1 {name=l317 sig_type=std_logic lab=ru}
C {lab_pin.sym} 400 3900 0 0 {name=l318 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 440 3930 0 1 {name=l319 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 440 3900 0 1 {name=l320 sig_type=std_logic lab=vdda}
T {park blocks rgn: tail off the latch} 460 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3900 0 0 {name=MT7 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3870 0 1 {name=l321 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 820 3900 0 0 {name=l322 sig_type=std_logic lab=setp}
C {lab_pin.sym} 860 3930 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3900 0 1 {name=l324 sig_type=std_logic lab=vss}
T {rgn cleared at clk rising} 880 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3900 0 0 {name=MT8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 1 {name=l325 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 1240 3900 0 0 {name=l326 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 1280 3930 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3900 0 1 {name=l328 sig_type=std_logic lab=vss}
T {park holds rgn low} 1300 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3900 0 0 {name=MH1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3870 0 1 {name=l329 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 3900 0 0 {name=l330 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 1700 3930 0 1 {name=l331 sig_type=std_logic lab=hu}
C {lab_pin.sym} 1700 3900 0 1 {name=l332 sig_type=std_logic lab=vdda}
T {trk follows the free copy when park ends late} 1720 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3900 0 0 {name=MH2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3870 0 1 {name=l333 sig_type=std_logic lab=hu}
C {lab_pin.sym} 2080 3900 0 0 {name=l334 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 2120 3930 0 1 {name=l335 sig_type=std_logic lab=trk}
C {lab_pin.sym} 2120 3900 0 1 {name=l336 sig_type=std_logic lab=vdda}
T {series park device} 2140 3945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4200 0 0 {name=MH3 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l337 sig_type=std_logic lab=trk}
C {lab_pin.sym} -20 4200 0 0 {name=l338 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 20 4230 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l340 sig_type=std_logic lab=vss}
T {weak: holds trk low without fighting the set} 40 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4200 0 0 {name=MH4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4170 0 1 {name=l341 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 4200 0 0 {name=l342 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 440 4230 0 1 {name=l343 sig_type=std_logic lab=hr}
C {lab_pin.sym} 440 4200 0 1 {name=l344 sig_type=std_logic lab=vdda}
T {rgn follows the free copy outside park} 460 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4200 0 0 {name=MH5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4170 0 1 {name=l345 sig_type=std_logic lab=hr}
C {lab_pin.sym} 820 4200 0 0 {name=l346 sig_type=std_logic lab=parkv}
C {lab_pin.sym} 860 4230 0 1 {name=l347 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 860 4200 0 1 {name=l348 sig_type=std_logic lab=vdda}
T {series park device} 880 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4200 0 0 {name=MH6 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4170 0 1 {name=l349 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 1240 4200 0 0 {name=l350 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 1280 4230 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4200 0 1 {name=l352 sig_type=std_logic lab=vss}
T {weak: holds rgn low without fighting the reset} 1300 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4200 0 0 {name=MS1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4170 0 1 {name=l353 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 4200 0 0 {name=l354 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 1700 4230 0 1 {name=l355 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1700 4200 0 1 {name=l356 sig_type=std_logic lab=vdda}
T {strobe delay: follows rgn, low while parked} 1720 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4200 0 0 {name=MS2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4170 0 1 {name=l357 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2080 4200 0 0 {name=l358 sig_type=std_logic lab=rgn}
C {lab_pin.sym} 2120 4230 0 1 {name=l359 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2120 4200 0 1 {name=l360 sig_type=std_logic lab=vss}
T {series with the starving device} 2140 4245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4500 0 0 {name=MS3 w=24u l=1u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l361 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 4500 0 0 {name=l362 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 4530 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4500 0 1 {name=l364 sig_type=std_logic lab=vss}
T {24 uA: about 0.5 ns from rgn to the strobe} 40 4545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4500 0 0 {name=MV7P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4470 0 1 {name=l365 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 4500 0 0 {name=l366 sig_type=std_logic lab=sd}
C {lab_pin.sym} 440 4530 0 1 {name=l367 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 440 4500 0 1 {name=l368 sig_type=std_logic lab=vdda}
T {strobe driver: 4 um for the flip-flop load} 460 4545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4500 0 0 {name=MV7N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4470 0 1 {name=l369 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 820 4500 0 0 {name=l370 sig_type=std_logic lab=sd}
C {lab_pin.sym} 860 4530 0 1 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 4500 0 1 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4500 0 0 {name=MV5P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4470 0 1 {name=l373 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 4500 0 0 {name=l374 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 1280 4530 0 1 {name=l375 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 4500 0 1 {name=l376 sig_type=std_logic lab=vdda}
T {pg low in regeneration, cl keeps switching in park} 1300 4545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4500 0 0 {name=MV5N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4470 0 1 {name=l377 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1660 4500 0 0 {name=l378 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 1700 4530 0 1 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 4500 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4500 0 0 {name=MV6P w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4470 0 1 {name=l381 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 4500 0 0 {name=l382 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 2120 4530 0 1 {name=l383 sig_type=std_logic lab=ag}
C {lab_pin.sym} 2120 4500 0 1 {name=l384 sig_type=std_logic lab=vdda}
T {ag: nMOS half of the V_tr gate} 2140 4545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MV6N w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l385 sig_type=std_logic lab=ag}
C {lab_pin.sym} -20 4800 0 0 {name=l386 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 20 4830 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4800 0 0 {name=MV8P w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4770 0 1 {name=l389 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 4800 0 0 {name=l390 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 4830 0 1 {name=l391 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 440 4800 0 1 {name=l392 sig_type=std_logic lab=vdda}
T {pgb for the nMOS half of the V_reg gate} 460 4845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4800 0 0 {name=MV8N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4770 0 1 {name=l393 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 820 4800 0 0 {name=l394 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 4830 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 4800 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4800 0 0 {name=MV8S w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4770 0 1 {name=l397 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1240 4800 0 0 {name=l398 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1280 4830 0 1 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 4800 0 1 {name=l400 sig_type=std_logic lab=vss}
T {V_reg switch off as the set pulse starts} 1300 4845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4800 0 0 {name=MC3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4770 0 1 {name=l401 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1660 4800 0 0 {name=l402 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1700 4830 0 1 {name=l403 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1700 4800 0 1 {name=l404 sig_type=std_logic lab=vss}
T {V_reg switch, nMOS only, so it never fights the reset} 1720 4845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4800 0 0 {name=MC2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4770 0 1 {name=l405 sig_type=std_logic lab=cl}
C {lab_pin.sym} 2080 4800 0 0 {name=l406 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2120 4830 0 1 {name=l407 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2120 4800 0 1 {name=l408 sig_type=std_logic lab=vss}
T {holds cl at 0 V until t2} 2140 4845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5100 0 0 {name=MC10 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l409 sig_type=std_logic lab=cl}
C {lab_pin.sym} -20 5100 0 0 {name=l410 sig_type=std_logic lab=setp}
C {lab_pin.sym} 20 5130 0 1 {name=l411 sig_type=std_logic lab=cg}
C {lab_pin.sym} 20 5100 0 1 {name=l412 sig_type=std_logic lab=vss}
T {cl to 0 V from the set pulse, about 0.2 ns after setp} 40 5145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5100 0 0 {name=MC9 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5070 0 1 {name=l413 sig_type=std_logic lab=cg}
C {lab_pin.sym} 400 5100 0 0 {name=l414 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 440 5130 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 5100 0 1 {name=l416 sig_type=std_logic lab=vss}
T {reset ends at t2} 460 5145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5100 0 0 {name=MC5 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5070 0 1 {name=l417 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 820 5100 0 0 {name=l418 sig_type=std_logic lab=ag}
C {lab_pin.sym} 860 5130 0 1 {name=l419 sig_type=std_logic lab=cm}
C {lab_pin.sym} 860 5100 0 1 {name=l420 sig_type=std_logic lab=vss}
T {4 um: cl reaches V_tr early in track} 880 5145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 5100 0 0 {name=MC6 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5070 0 1 {name=l421 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1240 5100 0 0 {name=l422 sig_type=std_logic lab=trkf}
C {lab_pin.sym} 1280 5130 0 1 {name=l423 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1280 5100 0 1 {name=l424 sig_type=std_logic lab=vss}
T {track ends with the free trk copy} 1300 5145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 5100 0 0 {name=MC7 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5070 0 1 {name=l425 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 1660 5100 0 0 {name=l426 sig_type=std_logic lab=trwb}
C {lab_pin.sym} 1700 5130 0 1 {name=l427 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1700 5100 0 1 {name=l428 sig_type=std_logic lab=vtr}
T {pMOS half of the V_tr gate} 1720 5145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 5100 0 0 {name=MC8 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5070 0 1 {name=l429 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2080 5100 0 0 {name=l430 sig_type=std_logic lab=rgnf}
C {lab_pin.sym} 2120 5130 0 1 {name=l431 sig_type=std_logic lab=cl}
C {lab_pin.sym} 2120 5100 0 1 {name=l432 sig_type=std_logic lab=vtr}
T {off in regeneration} 2140 5145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5400 0 0 {name=MR1 w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l433 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 5400 0 0 {name=l434 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 20 5430 0 1 {name=l435 sig_type=std_logic lab=vtrd}
C {lab_pin.sym} 20 5400 0 1 {name=l436 sig_type=std_logic lab=vdda}
T {V_tr replica: eight times the first cut, stiff against cl's charge} 40 5445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 5400 0 0 {name=RR1 w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 5370 0 1 {name=l437 sig_type=std_logic lab=vtrd}
C {lab_pin.sym} 420 5430 0 1 {name=l438 sig_type=std_logic lab=vtr}
T {sets the replica's drop, scaled with MR1} 460 5445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5400 0 0 {name=MR2 w=24u l=1u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5370 0 1 {name=l439 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 820 5400 0 0 {name=l440 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 5430 0 1 {name=l441 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 5400 0 1 {name=l442 sig_type=std_logic lab=vss}
T {24 uA replica current} 880 5445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5400 0 0 {name=MR3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5370 0 1 {name=l443 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 5400 0 0 {name=l444 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1280 5430 0 1 {name=l445 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1280 5400 0 1 {name=l446 sig_type=std_logic lab=vdda}
T {V_reg replica: twice the first cut} 1300 5445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5400 0 0 {name=MR4 w=5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5370 0 1 {name=l447 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1660 5400 0 0 {name=l448 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 5430 0 1 {name=l449 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 5400 0 1 {name=l450 sig_type=std_logic lab=vss}
T {5 uA V_reg replica current} 1720 5445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 5400 0 0 {name=CR1 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 5370 0 1 {name=l451 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 2100 5430 0 1 {name=l452 sig_type=std_logic lab=vdda}
T {decoupled to vdda: ripple moves gate and source together} 2140 5445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 5700 0 0 {name=CR2 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5670 0 1 {name=l453 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 0 5730 0 1 {name=l454 sig_type=std_logic lab=vdda}
T {V_reg decoupling to vdda} 40 5745 0 0 0.15 0.15 {}
C {capa.sym} 420 5700 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 5670 0 1 {name=l455 sig_type=std_logic lab=cl}
C {lab_pin.sym} 420 5730 0 1 {name=l456 sig_type=std_logic lab=vss}
T {estimated wire load} 460 5745 0 0 0.15 0.15 {}
