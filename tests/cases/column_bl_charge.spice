* bl of the extracted column charged by a constant current, wordlines off and precharge off
.include models.spice
.include column16.spice

xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb vddh vddl vnw 0 column16
vh vddh 0 1.8
vnw vnw 0 1.8
vl vddl 0 1.2
vpchb pchb 0 1.8
vblb blb 0 1.2
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

* every cell stores 0
.ic v(bl)=1.1 v(xcol.q0)=0 v(xcol.q1)=0 v(xcol.q2)=0 v(xcol.q3)=0 v(xcol.q4)=0 v(xcol.q5)=0 v(xcol.q6)=0 v(xcol.q7)=0
.ic v(xcol.q8)=0 v(xcol.q9)=0 v(xcol.q10)=0 v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0 v(xcol.q15)=0
.ic v(xcol.qb0)=1.8 v(xcol.qb1)=1.8 v(xcol.qb2)=1.8 v(xcol.qb3)=1.8 v(xcol.qb4)=1.8 v(xcol.qb5)=1.8 v(xcol.qb6)=1.8 v(xcol.qb7)=1.8
.ic v(xcol.qb8)=1.8 v(xcol.qb9)=1.8 v(xcol.qb10)=1.8 v(xcol.qb11)=1.8 v(xcol.qb12)=1.8 v(xcol.qb13)=1.8 v(xcol.qb14)=1.8 v(xcol.qb15)=1.8
icharge 0 bl 10u

.control
tran 1p 400p
meas tran t_low when v(bl)=1.15 rise=1
meas tran t_high when v(bl)=1.25 rise=1
echo bl_low_s = $&t_low
echo bl_high_s = $&t_high
.endc
.end
