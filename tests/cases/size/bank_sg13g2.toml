# bank drivers for the SG13G2 sizing test: the SKY130 stages at the minimum length of SG13G2
# The last stages are scaled to their loads and the first stages to a third of the last, so that the
# enables arrive with similar delays and edges.
columns = 64

[stages]
sae_first = {nmos = {w = 12.0, l = 0.13, nf = 6}, pmos = {w = 24.0, l = 0.13, nf = 12}}
sae_last = {nmos = {w = 40.0, l = 0.13, nf = 20}, pmos = {w = 80.0, l = 0.13, nf = 40}}
acc_first = {nmos = {w = 3.0, l = 0.13, nf = 2}, pmos = {w = 6.0, l = 0.13, nf = 3}}
acc_last = {nmos = {w = 10.0, l = 0.13, nf = 5}, pmos = {w = 20.0, l = 0.13, nf = 10}}
accb_first = {nmos = {w = 12.0, l = 0.13, nf = 6}, pmos = {w = 24.0, l = 0.13, nf = 12}}
accb_last = {nmos = {w = 40.0, l = 0.13, nf = 20}, pmos = {w = 80.0, l = 0.13, nf = 40}}
preb_first = {nmos = {w = 24.0, l = 0.13, nf = 12}, pmos = {w = 48.0, l = 0.13, nf = 24}}
preb_last = {nmos = {w = 80.0, l = 0.13, nf = 40}, pmos = {w = 160.0, l = 0.13, nf = 80}}
oeb_first = {nmos = {w = 12.0, l = 0.13, nf = 6}, pmos = {w = 24.0, l = 0.13, nf = 12}}
oeb_last = {nmos = {w = 40.0, l = 0.13, nf = 20}, pmos = {w = 80.0, l = 0.13, nf = 40}}
wl_first = {nmos = {w = 0.5, l = 0.13, nf = 1}, pmos = {w = 1.0, l = 0.13, nf = 1}}
wl_last = {nmos = {w = 2.0, l = 0.13, nf = 1}, pmos = {w = 4.0, l = 0.13, nf = 2}}
pch_first = {nmos = {w = 1.0, l = 0.13, nf = 1}, pmos = {w = 2.0, l = 0.13, nf = 1}}
pch_last = {nmos = {w = 4.0, l = 0.13, nf = 2}, pmos = {w = 8.0, l = 0.13, nf = 4}}

# PMOS header that gates the bank's vddh from the always-on rail in the wake and power-down benches.
# At 256 um the gated rail dips by under 10% of VDDH in back-to-back reads at every corner.
[header]
pmos = {w = 256.0, l = 0.13, nf = 128}
