* stand-ins for the offset bench: a latch that trips where its settled split crosses thr
.param out_load=20f oe_delay=130p
.param thr=0 swing=0.9 sense=1

* The sense nodes are preset to vddh while preb is low and track the bitlines while acc and preb
* are both high, so the settled split is cline/(cline+cnode) = 2/3 of the released split.
.subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss
bpreset preset vss v = 1 - v(preb, vss)/1.8
btrack track vss v = v(acc, vss)*v(preb, vss)/3.24
spresetl vddh nodel preset vss preset_switch
spresetr vddh noder preset vss preset_switch
strackl sll nodel track vss track_switch
strackr slr noder track vss track_switch
cnodel nodel vss 10f
cnoder noder vss 10f
bdecide decision vss v = sense*tanh(1e5*(v(noder, nodel) - thr))
bright outr vss v = 0.9 + swing*v(decision, vss)*v(sae, vss)/1.8
bleft outl vss v = 0.9 - swing*v(decision, vss)*v(sae, vss)/1.8
rq q vss 1meg
rqb qb vss 1meg
.ends
* 1 kOhm switches, because 10 Ohm against these nodes rings at the 5 ps steps of the bench
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e12
.model track_switch sw vt=0.7 vh=0 ron=1k roff=1e12

.subckt column16 bl blb wl[0] wl[1] wl[2] wl[3] wl[4] wl[5] wl[6] wl[7] wl[8] wl[9] wl[10] wl[11] wl[12] wl[13] wl[14] wl[15] pchb vddh vddl vnw vss
cline bl vss 20f
clineb blb vss 20f
* flat, with the storage nodes that the bench sets by name
rq0 q0 vss 1meg
rqb0 qb0 vss 1meg
rq1 q1 vss 1meg
rqb1 qb1 vss 1meg
rq2 q2 vss 1meg
rqb2 qb2 vss 1meg
rq3 q3 vss 1meg
rqb3 qb3 vss 1meg
rq4 q4 vss 1meg
rqb4 qb4 vss 1meg
rq5 q5 vss 1meg
rqb5 qb5 vss 1meg
rq6 q6 vss 1meg
rqb6 qb6 vss 1meg
rq7 q7 vss 1meg
rqb7 qb7 vss 1meg
rq8 q8 vss 1meg
rqb8 qb8 vss 1meg
rq9 q9 vss 1meg
rqb9 qb9 vss 1meg
rq10 q10 vss 1meg
rqb10 qb10 vss 1meg
rq11 q11 vss 1meg
rqb11 qb11 vss 1meg
rq12 q12 vss 1meg
rqb12 qb12 vss 1meg
rq13 q13 vss 1meg
rqb13 qb13 vss 1meg
rq14 q14 vss 1meg
rqb14 qb14 vss 1meg
rq15 q15 vss 1meg
rqb15 qb15 vss 1meg
.ends

* each enable line a 1 kOhm, 20 fF low-pass, about 14 ps of delay
.subckt bank_driver in_sae in_saeb in_acc in_accb in_preb in_oeb sae saeb acc accb preb oeb vddh vbl vss
rsae in_sae sae 1k
csae sae vss 20f
rsaeb in_saeb saeb 1k
csaeb saeb vss 20f
racc in_acc acc 1k
cacc acc vss 20f
raccb in_accb accb 1k
caccb accb vss 20f
rpreb in_preb preb 1k
cpreb preb vss 20f
roeb in_oeb oeb 1k
coeb oeb vss 20f
.ends
