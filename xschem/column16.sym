v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 0 -100 0 {bus=true}
L 4 -20 80 -20 100 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 20 80 20 100 {}
L 4 60 -100 60 -80 {}
B 5 117.5 -22.5 122.5 -17.5 {name=bl dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=blb dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=wl[0:15] dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=pchb dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vddh dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vddl dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=vnw dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {bl} 95 -26 0 1 0.2 0.2 {}
T {blb} 95 14 0 1 0.2 0.2 {}
T {wl[0:15]} -95 -6 0 0 0.2 0.2 {}
T {pchb} -20 62 0 0 0.2 0.2 {hcenter=true}
T {vddh} -20 -76 0 0 0.2 0.2 {hcenter=true}
T {vddl} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {vnw} 60 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 20 62 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -102 0 1 0.25 0.25 {}
