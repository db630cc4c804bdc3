v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -40 0 -28 0 {}
L 4 -10 -30 -10 30 {}
L 4 -10 -20 20 -20 {}
L 4 -10 20 20 20 {}
L 4 20 -40 20 -20 {}
L 4 20 20 20 40 {}
A 4 -24 0 4 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=gate dir=in}
B 5 17.5 37.5 22.5 42.5 {name=rail dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=supply dir=inout}
T {@symname} 26 -10 0 0 0.2 0.2 {}
T {@name} 26 6 0 0 0.2 0.2 {}
T {gate} -55 -14 0 0 0.15 0.15 {}
T {rail} 26 26 0 0 0.15 0.15 {}
T {supply} 26 -40 0 0 0.15 0.15 {}
