v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @scale=1 @symname scale=@scale"
template="name=x1 scale=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ctl dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=bot dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vrefp dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vrefn dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {ctl} -35 -25 0 0 0.15 0.15 {}
T {bot} 35 -25 0 1 0.15 0.15 {}
T {vrefp} -35 -5 0 0 0.15 0.15 {}
T {vrefn} -35 15 0 0 0.15 0.15 {}
T {@symname} -35 25 0 0 0.15 0.15 {}
T {@name scale=@scale} 45 -55 0 0 0.2 0.2 {}
