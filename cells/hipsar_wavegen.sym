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
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
L 4 -80 0 -60 0 {}
T {clk} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 20 -60 20 {}
T {park} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=park dir=in}
L 4 60 0 80 0 {}
T {cl} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=cl dir=out}
L 4 60 20 80 20 {}
T {trk} 55 15 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=trk dir=out}
L 4 60 40 80 40 {}
T {rgn} 55 35 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=rgn dir=out}
L 4 60 60 80 60 {}
T {strobe} 55 55 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=strobe dir=out}
L 4 60 140 80 140 {}
T {dump} 55 135 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=dump dir=out}
L 4 -80 40 -60 40 {}
T {nbias} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nbias dir=in}
L 4 60 80 80 80 {}
T {vdda} 55 75 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdda dir=inout}
L 4 60 100 80 100 {}
T {vddd} 55 95 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vddd dir=inout}
L 4 60 120 80 120 {}
T {vss} 55 115 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
T {@symname} -55 145 0 0 0.15 0.15 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
