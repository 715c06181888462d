v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=smp dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -35 -5 0 0 0.15 0.15 {}
T {out} 35 -5 0 1 0.15 0.15 {}
T {smp} -35 15 0 0 0.15 0.15 {}
T {@symname} -35 -30 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
