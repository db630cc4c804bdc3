v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 0 {}
L 4 30 0 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vddh dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -60 -46 0 0 0.2 0.2 {}
T {@name} 12 14 0 0 0.2 0.2 {}
T {in} -55 -14 0 0 0.15 0.15 {}
T {out} 55 -14 0 1 0.15 0.15 {}
