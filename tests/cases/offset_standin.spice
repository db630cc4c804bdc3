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

.subckt bitcell vss
rq q vss 1meg
rqb qb vss 1meg
.ends

.subckt column16 bl blb wl[0] wl[1] wl[2] wl[3] wl[4] wl[5] wl[6] wl[7] wl[8] wl[9] wl[10] wl[11] wl[12] wl[13] wl[14] wl[15] pchb vddh vddl vnw vss
cline bl vss 20f
clineb blb vss 20f
xrow0 vss bitcell
xrow1 vss bitcell
xrow2 vss bitcell
xrow3 vss bitcell
xrow4 vss bitcell
xrow5 vss bitcell
xrow6 vss bitcell
xrow7 vss bitcell
xrow8 vss bitcell
xrow9 vss bitcell
xrow10 vss bitcell
xrow11 vss bitcell
xrow12 vss bitcell
xrow13 vss bitcell
xrow14 vss bitcell
xrow15 vss bitcell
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
