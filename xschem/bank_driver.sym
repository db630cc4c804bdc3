v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 120 -50 140 -50 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 120 50 140 50 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=sae_in dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=saeb_in dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=acc_in dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=accb_in dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=preb_in dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=oeb_in dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=sae dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=saeb dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=acc dir=out}
B 5 137.5 7.5 142.5 12.5 {name=accb dir=out}
B 5 137.5 27.5 142.5 32.5 {name=preb dir=out}
B 5 137.5 47.5 142.5 52.5 {name=oeb dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vddh dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vbl dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {sae_in} -115 -56 0 0 0.2 0.2 {}
T {saeb_in} -115 -36 0 0 0.2 0.2 {}
T {acc_in} -115 -16 0 0 0.2 0.2 {}
T {accb_in} -115 4 0 0 0.2 0.2 {}
T {preb_in} -115 24 0 0 0.2 0.2 {}
T {oeb_in} -115 44 0 0 0.2 0.2 {}
T {sae} 115 -56 0 1 0.2 0.2 {}
T {saeb} 115 -36 0 1 0.2 0.2 {}
T {acc} 115 -16 0 1 0.2 0.2 {}
T {accb} 115 4 0 1 0.2 0.2 {}
T {preb} 115 24 0 1 0.2 0.2 {}
T {oeb} 115 44 0 1 0.2 0.2 {}
T {vddh} -20 -76 0 0 0.2 0.2 {hcenter=true}
T {vbl} 20 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 62 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -102 0 1 0.25 0.25 {}
