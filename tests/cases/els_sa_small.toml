# small els_sa sizes for the netlist test
kit = "sky130"
oe_delay_ps = 80
output_load_ff = 10

[devices]
mnl = {w = 2.0, l = 0.5, nf = 2}
mnr = {w = 1.0, l = 0.15}
mpl = {w = 1.0, l = 0.15}
mpr = {w = 1.0, l = 0.15}
mhead = {w = 1.0, l = 0.15}
mfoot = {w = 1.0, l = 0.15}
mtnl = {w = 1.0, l = 0.15}
mtnr = {w = 1.0, l = 0.15}
mtpl = {w = 1.0, l = 0.15}
mtpr = {w = 1.0, l = 0.15}
mprl = {w = 1.5, l = 0.25}
mprr = {w = 1.5, l = 0.25}
mdenl = {w = 1.0, l = 0.15}
mdenr = {w = 1.0, l = 0.15}
mdpl = {w = 1.0, l = 0.15}
mdpr = {w = 1.0, l = 0.15}
mdnl = {w = 1.0, l = 0.15}
mdnr = {w = 1.0, l = 0.15}
mspl = {w = 1.0, l = 0.15}
mspr = {w = 1.0, l = 0.15}
msnl = {w = 1.0, l = 0.15}
msnr = {w = 1.0, l = 0.15}
