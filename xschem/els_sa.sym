v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -80 160 -80 {}
L 4 160 -80 160 80 {}
L 4 160 80 -160 80 {}
L 4 -160 80 -160 -80 {}
L 4 -180 -20 -160 -20 {}
L 4 -180 20 -160 20 {}
L 4 -120 80 -120 100 {}
L 4 -80 80 -80 100 {}
L 4 -40 80 -40 100 {}
L 4 0 80 0 100 {}
L 4 40 80 40 100 {}
L 4 80 80 80 100 {}
L 4 160 -20 180 -20 {}
L 4 160 20 180 20 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 120 80 120 100 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=sll dir=inout}
B 5 -182.5 17.5 -177.5 22.5 {name=slr dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=sae dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=saeb dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=acc dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=accb dir=in}
B 5 37.5 97.5 42.5 102.5 {name=preb dir=in}
B 5 77.5 97.5 82.5 102.5 {name=oeb dir=in}
B 5 177.5 -22.5 182.5 -17.5 {name=q dir=out}
B 5 177.5 17.5 182.5 22.5 {name=qb dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vddh dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vnw dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
T {sll} -155 -26 0 0 0.2 0.2 {}
T {slr} -155 14 0 0 0.2 0.2 {}
T {sae} -120 62 0 0 0.2 0.2 {hcenter=true}
T {saeb} -80 62 0 0 0.2 0.2 {hcenter=true}
T {acc} -40 62 0 0 0.2 0.2 {hcenter=true}
T {accb} 0 62 0 0 0.2 0.2 {hcenter=true}
T {preb} 40 62 0 0 0.2 0.2 {hcenter=true}
T {oeb} 80 62 0 0 0.2 0.2 {hcenter=true}
T {q} 155 -26 0 1 0.2 0.2 {}
T {qb} 155 14 0 1 0.2 0.2 {}
T {vddh} -20 -76 0 0 0.2 0.2 {hcenter=true}
T {vnw} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 120 62 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 160 -102 0 1 0.25 0.25 {}
