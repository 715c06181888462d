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
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
L 4 -80 0 -60 0 {}
T {ibias} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
L 4 60 0 80 0 {}
T {nbias} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=nbias dir=out}
L 4 60 20 80 20 {}
T {pbias} 55 15 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=pbias dir=out}
L 4 60 40 80 40 {}
T {vdda} 55 35 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdda dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 55 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {@symname} -55 85 0 0 0.15 0.15 {}
T {@name} 65 -35 0 0 0.2 0.2 {}
