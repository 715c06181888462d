v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
L 4 -80 0 -60 0 {}
T {inp} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 60 0 80 0 {}
T {outp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=out}
L 4 60 20 80 20 {}
T {outn} 55 15 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
L 4 -80 40 -60 40 {}
T {cl} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cl dir=in}
L 4 -80 60 -60 60 {}
T {trk} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trk dir=in}
L 4 -80 80 -60 80 {}
T {rgn} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rgn dir=in}
L 4 -80 120 -60 120 {}
T {dump} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dump dir=in}
L 4 60 40 80 40 {}
T {trimp} 55 35 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=trimp dir=inout}
L 4 60 60 80 60 {}
T {trimn} 55 55 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=trimn dir=inout}
L 4 -80 100 -60 100 {}
T {nbias} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=nbias dir=in}
L 4 60 80 80 80 {}
T {vdda} 55 75 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdda dir=inout}
L 4 60 100 80 100 {}
T {vss} 55 95 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {@symname} -55 125 0 0 0.15 0.15 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
