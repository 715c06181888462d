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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
L 4 -80 0 -60 0 {}
T {trim[4:0]} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim[4:0] dir=in}
L 4 -80 20 -60 20 {}
T {trk} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trk dir=in}
L 4 60 0 80 0 {}
T {trimp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=trimp dir=inout}
L 4 60 20 80 20 {}
T {trimn} 55 15 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=trimn dir=inout}
L 4 -80 40 -60 40 {}
T {nbias} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nbias dir=in}
L 4 60 40 80 40 {}
T {vdda} 55 35 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdda dir=inout}
L 4 60 60 80 60 {}
T {vddd} 55 55 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vddd dir=inout}
L 4 60 80 80 80 {}
T {vss} 55 75 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
T {@symname} -55 105 0 0 0.15 0.15 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
