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
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -60 80 -60 100 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 60 80 60 100 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sll dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=slr dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=sae dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=saeb dir=in}
B 5 17.5 97.5 22.5 102.5 {name=oeb dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=q dir=out}
B 5 117.5 17.5 122.5 22.5 {name=qb dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vddh dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vnw dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {sll} -95 -26 0 0 0.2 0.2 {}
T {slr} -95 14 0 0 0.2 0.2 {}
T {sae} -60 62 0 0 0.2 0.2 {hcenter=true}
T {saeb} -20 62 0 0 0.2 0.2 {hcenter=true}
T {oeb} 20 62 0 0 0.2 0.2 {hcenter=true}
T {q} 95 -26 0 1 0.2 0.2 {}
T {qb} 95 14 0 1 0.2 0.2 {}
T {vddh} -20 -76 0 0 0.2 0.2 {hcenter=true}
T {vnw} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 60 62 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -102 0 1 0.25 0.25 {}
