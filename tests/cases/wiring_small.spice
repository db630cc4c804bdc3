* small extracted netlist for the wiring report: outl and outr 1.8 fF each, outlb 0.9 fF, outrb 0.7 fF
.subckt els_sa outl outr outlb outrb foot head vss
Cw0 outl outr 5e-16
Cw1 outl__label1xn0 foot__label2xn1 0.3f
Cw2 outl__label1xn1 vss 1e-15
Cw3 outr foot 1e-16
Cw4 outr__label3xn0 vss 0.0012p
Cw5 outlb vss 9e-16
Cw6 outrb vss 7e-16
Cw7 head head__label4xn0 2e-16
Rw0 outl outl__label1xn0 12.5
.ends
