# column16 for the SG13G2 sizing test: the SKY130 widths at the minimum length of SG13G2
kit = "ihp-sg13g2"

[devices]
mpgl = {w = 0.42, l = 0.5, nf = 1}
mpgr = {w = 0.42, l = 0.5, nf = 1}
mpdl = {w = 0.84, l = 0.13, nf = 1}
mpdr = {w = 0.84, l = 0.13, nf = 1}
mpul = {w = 0.42, l = 0.3, nf = 1}
mpur = {w = 0.42, l = 0.3, nf = 1}
mpchl = {w = 4.0, l = 0.13, nf = 2}
mpchr = {w = 4.0, l = 0.13, nf = 2}
mpeq = {w = 2.0, l = 0.13, nf = 1}
