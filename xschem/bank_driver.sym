v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=sae_in dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=saeb_in dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=oeb_in dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=sae dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=saeb dir=out}
B 5 137.5 17.5 142.5 22.5 {name=oeb dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vddh dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vbl dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {sae_in} -115 -26 0 0 0.2 0.2 {}
T {saeb_in} -115 -6 0 0 0.2 0.2 {}
T {oeb_in} -115 14 0 0 0.2 0.2 {}
T {sae} 115 -26 0 1 0.2 0.2 {}
T {saeb} 115 -6 0 1 0.2 0.2 {}
T {oeb} 115 14 0 1 0.2 0.2 {}
T {vddh} -20 -56 0 0 0.2 0.2 {hcenter=true}
T {vbl} 20 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -82 0 1 0.25 0.25 {}
