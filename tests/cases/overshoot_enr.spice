* kick of mdenr on enr when oeb rises, outl low and outr at VDDH
.include models.spice
.include sky130/els_sa.spice

xdut sll slr sae saeb acc accb preb oeb q qb vddh vnw 0 els_sa
vh vddh 0 1.8
vnw vnw 0 1.8

* access gates on, latch and preset off
vsll sll 0 0
vslr slr 0 1.8
vacc acc 0 1.8
vaccb accb 0 0
vpreb preb 0 1.8
vsae sae 0 0
vsaeb saeb 0 1.8
voeb oeb 0 pwl(0 0 0.5n 0 0.52n 1.8)

.control
op
let value = @m.xdut.xmdenr.msky130_fd_pr__pfet_01v8[cgdo]
echo enable_cgdo = $&value
let value = @m.xdut.xmdenr.msky130_fd_pr__pfet_01v8[cgso]
echo enable_cgso = $&value
let value = @m.xdut.xmdenr.msky130_fd_pr__pfet_01v8[cgg]
echo enable_cgg = $&value
let value = @m.xdut.xmdenr.msky130_fd_pr__pfet_01v8[capbd]
echo enable_capbd = $&value
let value = @m.xdut.xmdenr.msky130_fd_pr__pfet_01v8[vth]
echo enable_vth = $&value
let value = @m.xdut.xmdenr.msky130_fd_pr__pfet_01v8[gds]
echo enable_gds = $&value
let value = @m.xdut.xmdpr.msky130_fd_pr__pfet_01v8[cgso]
echo pass_cgso = $&value
let value = @m.xdut.xmdpr.msky130_fd_pr__pfet_01v8[capbs]
echo pass_capbs = $&value
let value = v(xdut.enr)
echo enr_before = $&value
let value = v(xdut.outr)
echo outr_before = $&value
let value = v(xdut.outl)
echo outl_before = $&value

tran 0.5p 1n
let kick = v(xdut.enr) - v(vddh)
meas tran peak max kick from=0.5n to=1n
let value = peak*1000
echo kick_mv = $&value
.endc
.end
