v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latency bench of els_sa: column read after a read of the opposite data} -1000 -1000 0 0 0.7 0.7 {}
T {the subcircuits, out_load and oe_delay come with the sign-off includes; vdd and vddl with the corner} -1000 -940 0 0 0.3 0.3 {}
T {bench parameters} -1000 -860 0 0 0.4 0.4 {}
C {code_shown.sym} -1000 -780 0 0 {name=parameters only_toplevel=false place=header value=".param tr=20p cycle=2n t0=0.5n window=0.7n
.param six_sigma=0.072 one_sigma=0.012
.param tw0=1.8n tw1=1.8n tw2=1.8n tw3=1.8n
.param ts0=1u ts1=1u ts2=1u ts3=1u
.param tstart0=\{t0\} tstart1=\{t0+cycle\} tstart2=\{t0+2*cycle\} tstart3=\{t0+3*cycle\}"}
T {split targets, read by the control block} 200 -860 0 0 0.4 0.4 {}
C {vsource.sym} 260 -630 0 0 {name=vsix value=\{six_sigma\}}
C {lab_pin.sym} 260 -660 1 0 {name=l1 lab=six_sigma_node}
C {gnd.sym} 260 -600 0 0 {name=l2 lab=0}
C {vsource.sym} 500 -630 0 0 {name=vone value=\{one_sigma\}}
C {lab_pin.sym} 500 -660 1 0 {name=l3 lab=one_sigma_node}
C {gnd.sym} 500 -600 0 0 {name=l4 lab=0}
T {supplies} -1000 -560 0 0 0.4 0.4 {}
C {vsource.sym} -900 -430 0 0 {name=vh value=\{vdd\}}
C {lab_pin.sym} -900 -460 1 0 {name=l5 lab=vddh}
C {gnd.sym} -900 -400 0 0 {name=l6 lab=0}
C {vsource.sym} -720 -430 0 0 {name=vnw value=\{vdd\}}
C {lab_pin.sym} -720 -460 1 0 {name=l7 lab=vnw}
C {gnd.sym} -720 -400 0 0 {name=l8 lab=0}
C {vsource.sym} -540 -430 0 0 {name=vl value=\{vddl\}}
C {lab_pin.sym} -540 -460 1 0 {name=l9 lab=vddl}
C {gnd.sym} -540 -400 0 0 {name=l10 lab=0}
C {vsource.sym} -360 -430 0 0 {name=vdrv value=\{vdd\}}
C {lab_pin.sym} -360 -460 1 0 {name=l11 lab=vdrv}
C {gnd.sym} -360 -400 0 0 {name=l12 lab=0}
C {vsource.sym} -180 -430 0 0 {name=vcell value=\{vdd\}}
C {lab_pin.sym} -180 -460 1 0 {name=l13 lab=vcell}
C {gnd.sym} -180 -400 0 0 {name=l14 lab=0}
C {vsource.sym} 0 -430 0 0 {name=vcal value=\{vdd\}}
C {lab_pin.sym} 0 -460 1 0 {name=l15 lab=vcal}
C {gnd.sym} 0 -400 0 0 {name=l16 lab=0}
T {cell, column and output loads} -520 -240 0 0 0.4 0.4 {}
T {row and bank drivers} -1000 -240 0 0 0.4 0.4 {}
C {els_sa.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -20 -100 1 0 {name=l17 lab=vddh}
C {lab_pin.sym} 20 -100 1 0 {name=l18 lab=vnw}
C {gnd.sym} 60 100 0 0 {name=l19 lab=0}
N -280 -20 -120 -20 {lab=sll}
N -280 20 -120 20 {lab=slr}
C {lab_pin.sym} -120 -20 0 0 {name=l20 lab=sll}
C {lab_pin.sym} -120 20 0 0 {name=l21 lab=slr}
N 120 -20 320 -20 {lab=q}
N 120 20 200 20 {lab=qb}
C {lab_pin.sym} 120 -20 0 1 {name=l22 lab=q}
C {lab_pin.sym} 120 20 0 1 {name=l23 lab=qb}
C {capa.sym} 320 10 0 0 {name=cq value=\{out_load\} format="@name @pinlist @value"}
C {gnd.sym} 320 40 0 0 {name=l24 lab=0}
C {capa.sym} 200 50 0 0 {name=cqb value=\{out_load\} format="@name @pinlist @value"}
C {gnd.sym} 200 80 0 0 {name=l25 lab=0}
C {column16.sym} -400 0 0 0 {name=xcol}
C {lab_pin.sym} -520 0 0 0 {name=l26 lab=wl0,wl1,14*(0)}
C {lab_pin.sym} -420 -100 1 0 {name=l27 lab=vcell}
C {lab_pin.sym} -380 -100 1 0 {name=l28 lab=vddl}
C {gnd.sym} -380 100 0 0 {name=l29 lab=0}
T {rows 2 to 15 held off} -700 20 0 0 0.25 0.25 {}
C {bank_driver.sym} -300 320 0 0 {name=xbank}
C {lab_pin.sym} -440 300 0 0 {name=l30 lab=sae_in}
C {lab_pin.sym} -440 320 0 0 {name=l31 lab=saeb_in}
C {lab_pin.sym} -440 340 0 0 {name=l32 lab=oeb_in}
C {lab_pin.sym} -320 240 1 0 {name=l33 lab=vdrv}
C {lab_pin.sym} -280 240 1 0 {name=l34 lab=vddl}
C {gnd.sym} -300 400 0 0 {name=l35 lab=0}
N -160 300 -60 300 {lab=sae}
N -60 300 -60 100 {lab=sae}
N -160 320 -20 320 {lab=saeb}
N -20 320 -20 100 {lab=saeb}
N -160 340 20 340 {lab=oeb}
N 20 340 20 100 {lab=oeb}
C {lab_pin.sym} -160 300 0 1 {name=l36 lab=sae}
C {lab_pin.sym} -160 320 0 1 {name=l37 lab=saeb}
C {lab_pin.sym} -160 340 0 1 {name=l38 lab=oeb}
C {wl_buffer.sym} -800 -100 0 0 {name=xwl0}
C {lab_pin.sym} -860 -100 0 0 {name=l39 lab=wl0_in}
C {lab_pin.sym} -740 -100 0 1 {name=l40 lab=wl0}
C {lab_pin.sym} -800 -140 1 0 {name=l41 lab=vdrv}
C {gnd.sym} -800 -60 0 0 {name=l42 lab=0}
C {wl_buffer.sym} -800 100 0 0 {name=xwl1}
C {lab_pin.sym} -860 100 0 0 {name=l43 lab=wl1_in}
C {lab_pin.sym} -740 100 0 1 {name=l44 lab=wl1}
C {lab_pin.sym} -800 60 1 0 {name=l45 lab=vdrv}
C {gnd.sym} -800 140 0 0 {name=l46 lab=0}
C {pch_buffer.sym} -600 200 0 0 {name=xpch}
C {lab_pin.sym} -660 200 0 0 {name=l47 lab=pch_in}
C {lab_pin.sym} -600 160 1 0 {name=l48 lab=vdrv}
C {gnd.sym} -600 240 0 0 {name=l49 lab=0}
N -540 200 -420 200 {lab=pchb}
N -420 200 -420 100 {lab=pchb}
C {lab_pin.sym} -540 200 0 1 {name=l50 lab=pchb}
T {driver delay calibration, on a second cell with the same load} 500 -240 0 0 0.4 0.4 {}
C {bank_driver.sym} 640 320 0 0 {name=xcal}
C {lab_pin.sym} 500 300 0 0 {name=l51 lab=cal_in}
C {lab_pin.sym} 500 320 0 0 {name=l52 lab=cal_inb}
C {lab_pin.sym} 500 340 0 0 {name=l53 lab=cal_oeb}
C {lab_pin.sym} 620 240 1 0 {name=l54 lab=vcal}
C {lab_pin.sym} 660 240 1 0 {name=l55 lab=vddl}
C {gnd.sym} 640 400 0 0 {name=l56 lab=0}
C {els_sa.sym} 1000 0 0 0 {name=xcaldut}
C {lab_pin.sym} 880 -20 0 0 {name=l57 lab=vddl}
C {lab_pin.sym} 880 20 0 0 {name=l58 lab=vddl}
C {lab_pin.sym} 980 -100 1 0 {name=l59 lab=vcal}
C {lab_pin.sym} 1020 -100 1 0 {name=l60 lab=vcal}
C {gnd.sym} 1060 100 0 0 {name=l61 lab=0}
N 780 300 940 300 {lab=cal_sae}
N 940 300 940 100 {lab=cal_sae}
N 780 320 980 320 {lab=cal_saeb}
N 980 320 980 100 {lab=cal_saeb}
N 780 340 1020 340 {lab=cal_oebout}
N 1020 340 1020 100 {lab=cal_oebout}
C {lab_pin.sym} 780 300 0 1 {name=l62 lab=cal_sae}
C {lab_pin.sym} 780 320 0 1 {name=l63 lab=cal_saeb}
C {lab_pin.sym} 780 340 0 1 {name=l64 lab=cal_oebout}
N 1120 -20 1320 -20 {lab=calq}
N 1120 20 1200 20 {lab=calqb}
C {lab_pin.sym} 1120 -20 0 1 {name=l65 lab=calq}
C {lab_pin.sym} 1120 20 0 1 {name=l66 lab=calqb}
C {capa.sym} 1320 10 0 0 {name=ccalq value=\{out_load\} format="@name @pinlist @value"}
C {gnd.sym} 1320 40 0 0 {name=l67 lab=0}
C {capa.sym} 1200 50 0 0 {name=ccalqb value=\{out_load\} format="@name @pinlist @value"}
C {gnd.sym} 1200 80 0 0 {name=l68 lab=0}
T {calibration pulse} 540 480 0 0 0.3 0.3 {}
C {vsource.sym} 640 590 0 0 {name=vcalin value="pulse(0 \{vdd\} 0.1n \{tr\} \{tr\} 0.3n 1u)"}
C {lab_pin.sym} 640 560 0 0 {name=l69 lab=cal_in}
C {gnd.sym} 640 620 0 0 {name=l70 lab=0}
C {vsource.sym} 640 730 0 0 {name=vcalinb value="pulse(\{vdd\} 0 0.1n \{tr\} \{tr\} 0.3n 1u)"}
C {lab_pin.sym} 640 700 0 0 {name=l71 lab=cal_inb}
C {gnd.sym} 640 760 0 0 {name=l72 lab=0}
C {vsource.sym} 640 870 0 0 {name=vcaloeb value=\{vdd\}}
C {lab_pin.sym} 640 840 0 0 {name=l73 lab=cal_oeb}
C {gnd.sym} 640 900 0 0 {name=l74 lab=0}
T {precharge off from the cycle start until just after sae} -1000 480 0 0 0.3 0.3 {}
C {lab_pin.sym} -900 560 0 0 {name=l75 lab=pch_in}
C {vsource.sym} -900 590 0 0 {name=vpch0 value="pulse(0 \{vdd\} \{tstart0\} \{tr\} \{tr\} \{min(ts0+0.1n, cycle-0.1n)\} 1u)"}
C {lab_pin.sym} -900 620 0 0 {name=l76 lab=p1}
C {vsource.sym} -900 650 0 0 {name=vpch1 value="pulse(0 \{vdd\} \{tstart1\} \{tr\} \{tr\} \{min(ts1+0.1n, cycle-0.1n)\} 1u)"}
C {lab_pin.sym} -900 680 0 0 {name=l77 lab=p2}
C {vsource.sym} -900 710 0 0 {name=vpch2 value="pulse(0 \{vdd\} \{tstart2\} \{tr\} \{tr\} \{min(ts2+0.1n, cycle-0.1n)\} 1u)"}
C {lab_pin.sym} -900 740 0 0 {name=l78 lab=p3}
C {vsource.sym} -900 770 0 0 {name=vpch3 value="pulse(0 \{vdd\} \{tstart3\} \{tr\} \{tr\} \{min(ts3+0.1n, cycle-0.1n)\} 1u)"}
C {gnd.sym} -900 800 0 0 {name=l79 lab=0}
T {wordlines: row 0 stores 0, row 1 stores 1} -300 480 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 560 0 0 {name=l80 lab=wl0_in}
C {vsource.sym} -200 590 0 0 {name=vwl0a value="pulse(0 \{vdd\} \{tstart0+0.1n\} \{tr\} \{tr\} \{tw0-0.1n\} 1u)"}
C {lab_pin.sym} -200 620 0 0 {name=l81 lab=w0}
C {vsource.sym} -200 650 0 0 {name=vwl0b value="pulse(0 \{vdd\} \{tstart2+0.1n\} \{tr\} \{tr\} \{tw2-0.1n\} 1u)"}
C {gnd.sym} -200 680 0 0 {name=l82 lab=0}
C {lab_pin.sym} -200 760 0 0 {name=l83 lab=wl1_in}
C {vsource.sym} -200 790 0 0 {name=vwl1a value="pulse(0 \{vdd\} \{tstart1+0.1n\} \{tr\} \{tr\} \{tw1-0.1n\} 1u)"}
C {lab_pin.sym} -200 820 0 0 {name=l84 lab=w1}
C {vsource.sym} -200 850 0 0 {name=vwl1b value="pulse(0 \{vdd\} \{tstart3+0.1n\} \{tr\} \{tr\} \{tw3-0.1n\} 1u)"}
C {gnd.sym} -200 880 0 0 {name=l85 lab=0}
T {sense enables} -1000 1040 0 0 0.4 0.4 {}
C {lab_pin.sym} -900 1120 0 0 {name=l86 lab=sae_in}
C {vsource.sym} -900 1150 0 0 {name=vsae0 value="pulse(0 \{vdd\} \{tstart0+ts0\} \{tr\} \{tr\} \{window\} 1u)"}
C {lab_pin.sym} -900 1180 0 0 {name=l87 lab=s1}
C {vsource.sym} -900 1210 0 0 {name=vsae1 value="pulse(0 \{vdd\} \{tstart1+ts1\} \{tr\} \{tr\} \{window\} 1u)"}
C {lab_pin.sym} -900 1240 0 0 {name=l88 lab=s2}
C {vsource.sym} -900 1270 0 0 {name=vsae2 value="pulse(0 \{vdd\} \{tstart2+ts2\} \{tr\} \{tr\} \{window\} 1u)"}
C {lab_pin.sym} -900 1300 0 0 {name=l89 lab=s3}
C {vsource.sym} -900 1330 0 0 {name=vsae3 value="pulse(0 \{vdd\} \{tstart3+ts3\} \{tr\} \{tr\} \{window\} 1u)"}
C {gnd.sym} -900 1360 0 0 {name=l90 lab=0}
C {lab_pin.sym} -300 1120 0 0 {name=l91 lab=saeb_in}
C {vsource.sym} -300 1150 0 0 {name=vsaeb0 value="pulse(\{vdd\} 0 \{tstart0+ts0\} \{tr\} \{tr\} \{window\} 1u)"}
C {lab_pin.sym} -300 1180 0 0 {name=l92 lab=b1}
C {vsource.sym} -300 1210 0 0 {name=vsaeb1 value="pulse(0 \{-vdd\} \{tstart1+ts1\} \{tr\} \{tr\} \{window\} 1u)"}
C {lab_pin.sym} -300 1240 0 0 {name=l93 lab=b2}
C {vsource.sym} -300 1270 0 0 {name=vsaeb2 value="pulse(0 \{-vdd\} \{tstart2+ts2\} \{tr\} \{tr\} \{window\} 1u)"}
C {lab_pin.sym} -300 1300 0 0 {name=l94 lab=b3}
C {vsource.sym} -300 1330 0 0 {name=vsaeb3 value="pulse(0 \{-vdd\} \{tstart3+ts3\} \{tr\} \{tr\} \{window\} 1u)"}
C {gnd.sym} -300 1360 0 0 {name=l95 lab=0}
C {lab_pin.sym} 300 1120 0 0 {name=l96 lab=oeb_in}
C {vsource.sym} 300 1150 0 0 {name=voeb0 value="pulse(\{vdd\} 0 \{tstart0+ts0+oe_delay\} \{tr\} \{tr\} \{window-0.1n-oe_delay\} 1u)"}
C {lab_pin.sym} 300 1180 0 0 {name=l97 lab=o1}
C {vsource.sym} 300 1210 0 0 {name=voeb1 value="pulse(0 \{-vdd\} \{tstart1+ts1+oe_delay\} \{tr\} \{tr\} \{window-0.1n-oe_delay\} 1u)"}
C {lab_pin.sym} 300 1240 0 0 {name=l98 lab=o2}
C {vsource.sym} 300 1270 0 0 {name=voeb2 value="pulse(0 \{-vdd\} \{tstart2+ts2+oe_delay\} \{tr\} \{tr\} \{window-0.1n-oe_delay\} 1u)"}
C {lab_pin.sym} 300 1300 0 0 {name=l99 lab=o3}
C {vsource.sym} 300 1330 0 0 {name=voeb3 value="pulse(0 \{-vdd\} \{tstart3+ts3+oe_delay\} \{tr\} \{tr\} \{window-0.1n-oe_delay\} 1u)"}
C {gnd.sym} 300 1360 0 0 {name=l100 lab=0}
T {stored data: rows other than 1 store 0, so their leakage opposes the read of row 1} -1000 1480 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 1560 0 0 {name=initial_state only_toplevel=false value=".ic v(xcol.xrow0.q)=0 v(xcol.xrow1.q)=\{vdd\} v(xcol.xrow2.q)=0 v(xcol.xrow3.q)=0
+ v(xcol.xrow4.q)=0 v(xcol.xrow5.q)=0 v(xcol.xrow6.q)=0 v(xcol.xrow7.q)=0
+ v(xcol.xrow8.q)=0 v(xcol.xrow9.q)=0 v(xcol.xrow10.q)=0 v(xcol.xrow11.q)=0
+ v(xcol.xrow12.q)=0 v(xcol.xrow13.q)=0 v(xcol.xrow14.q)=0 v(xcol.xrow15.q)=0
.ic v(xcol.xrow0.qb)=\{vdd\} v(xcol.xrow1.qb)=0 v(xcol.xrow2.qb)=\{vdd\} v(xcol.xrow3.qb)=\{vdd\}
+ v(xcol.xrow4.qb)=\{vdd\} v(xcol.xrow5.qb)=\{vdd\} v(xcol.xrow6.qb)=\{vdd\} v(xcol.xrow7.qb)=\{vdd\}
+ v(xcol.xrow8.qb)=\{vdd\} v(xcol.xrow9.qb)=\{vdd\} v(xcol.xrow10.qb)=\{vdd\} v(xcol.xrow11.qb)=\{vdd\}
+ v(xcol.xrow12.qb)=\{vdd\} v(xcol.xrow13.qb)=\{vdd\} v(xcol.xrow14.qb)=\{vdd\} v(xcol.xrow15.qb)=\{vdd\}"}
T {read sequence and measurements: driver delay, four tuned reads, final run} 1200 -860 0 0 0.3 0.3 {}
C {code.sym} 1200 -800 0 0 {name=control only_toplevel=false value=".control
set wr_singlescale

* driver delay, from the calibration pulse start to sae at VDDH/2
tran 2p 2.5n
meas tran vrail find v(vddh) at=0.05n
set rail = $&vrail
let vhalf = vrail/2
set half = $&vhalf
meas tran tcal when v(cal_sae)=$half rise=1
let delay = tcal - 0.1n
set drv = $&delay
meas tran vsix find v(six_sigma_node) at=0.05n
meas tran vone find v(one_sigma_node) at=0.05n
set six_sigma = $&vsix
set one_sigma = $&vone
let fire = vsix*0.95
set six_sigma_fire = $&fire
let fire = vone*0.95
set one_sigma_fire = $&fire

* read 0: wordline closed where the bitline split settles at the target
tran 2p 2.5n
let blsplit = v(slr)-v(sll)
let blsplitb = -blsplit
meas tran tbl when blsplit=0.1 rise=1 from=0.5n
meas tran twl when v(wl0)=$half rise=1 from=0.5n
let low = tbl - twl + 0.08n
let high = tbl - twl + 0.14n
set twlow = $&low
set twhigh = $&high
repeat 7
  let middle = ($twlow + $twhigh)/2
  set twmid = $&middle
  alterparam tw0 = $twmid
  reset
  tran 2p 2.5n
  let blsplit = v(slr)-v(sll)
  let blsplitb = -blsplit
  meas tran settled find blsplit at=1.5n
  if settled > 0.1
    set twhigh = $twmid
  else
    set twlow = $twmid
  end
end
alterparam tw0 = $twhigh
reset
tran 2p 2.5n
let latsplit = v(xdut.outr)-v(xdut.outl)
let latsplitb = -latsplit
meas tran tlat when latsplit=0.095 rise=1 from=0.5n
let t = tlat - 0.5n - $drv
set tsae = $&t
alterparam ts0 = $tsae
reset

* read 1: wordline closed where the bitline split settles at the target
tran 2p 4.5n
let blsplit = v(slr)-v(sll)
let blsplitb = -blsplit
meas tran tbl when blsplitb=0.1 rise=1 from=2.5n
meas tran twl when v(wl1)=$half rise=1 from=2.5n
let low = tbl - twl + 0.08n
let high = tbl - twl + 0.14n
set twlow = $&low
set twhigh = $&high
repeat 7
  let middle = ($twlow + $twhigh)/2
  set twmid = $&middle
  alterparam tw1 = $twmid
  reset
  tran 2p 4.5n
  let blsplit = v(slr)-v(sll)
  let blsplitb = -blsplit
  meas tran settled find blsplitb at=3.5n
  if settled > 0.1
    set twhigh = $twmid
  else
    set twlow = $twmid
  end
end
alterparam tw1 = $twhigh
reset
tran 2p 4.5n
let latsplit = v(xdut.outr)-v(xdut.outl)
let latsplitb = -latsplit
meas tran tlat when latsplitb=0.095 rise=1 from=2.5n
let t = tlat - 2.5n - $drv
set tsae = $&t
alterparam ts1 = $tsae
reset

* read 2: wordline closed where the bitline split settles at the target
tran 2p 6.5n
let blsplit = v(slr)-v(sll)
let blsplitb = -blsplit
meas tran tbl when blsplit=$six_sigma rise=1 from=4.5n
meas tran twl when v(wl0)=$half rise=1 from=4.5n
let low = tbl - twl + 0.08n
let high = tbl - twl + 0.14n
set twlow = $&low
set twhigh = $&high
repeat 7
  let middle = ($twlow + $twhigh)/2
  set twmid = $&middle
  alterparam tw2 = $twmid
  reset
  tran 2p 6.5n
  let blsplit = v(slr)-v(sll)
  let blsplitb = -blsplit
  meas tran settled find blsplit at=5.5n
  if settled > $six_sigma
    set twhigh = $twmid
  else
    set twlow = $twmid
  end
end
alterparam tw2 = $twhigh
reset
tran 2p 6.5n
let latsplit = v(xdut.outr)-v(xdut.outl)
let latsplitb = -latsplit
meas tran tlat when latsplit=$six_sigma_fire rise=1 from=4.5n
let t = tlat - 4.5n - $drv
set tsae = $&t
alterparam ts2 = $tsae
reset

* read 3: wordline closed where the bitline split settles at the target
tran 2p 8.5n
let blsplit = v(slr)-v(sll)
let blsplitb = -blsplit
meas tran tbl when blsplitb=$one_sigma rise=1 from=6.5n
meas tran twl when v(wl1)=$half rise=1 from=6.5n
let low = tbl - twl + 0.08n
let high = tbl - twl + 0.14n
set twlow = $&low
set twhigh = $&high
repeat 7
  let middle = ($twlow + $twhigh)/2
  set twmid = $&middle
  alterparam tw3 = $twmid
  reset
  tran 2p 8.5n
  let blsplit = v(slr)-v(sll)
  let blsplitb = -blsplit
  meas tran settled find blsplitb at=7.5n
  if settled > $one_sigma
    set twhigh = $twmid
  else
    set twlow = $twmid
  end
end
alterparam tw3 = $twhigh
reset
tran 2p 8.5n
let latsplit = v(xdut.outr)-v(xdut.outl)
let latsplitb = -latsplit
meas tran tlat when latsplitb=$one_sigma_fire rise=1 from=6.5n
let t = tlat - 6.5n - $drv
set tsae = $&t
alterparam ts3 = $tsae
reset

* final run with every read
tran 2p 8.5n
let latsplit = v(xdut.outr)-v(xdut.outl)
let latsplitb = -latsplit
let blsplit = v(slr)-v(sll)
let blsplitb = -blsplit
meas tran sae0 when v(sae)=$half rise=1 from=0.5n to=2.5n
meas tran fall0 when v(q)=$half fall=1 from=0.5n to=2.5n
set from0 = $&sae0
meas tran low0 min v(qb) from=$from0 to=2.5n
meas tran input0 find blsplit at=$from0
let droop0 = ($rail - low0)/$rail*100
let input0 = input0*1000
echo droop_pct = $&droop0
echo input_mv = $&input0
meas tran sae1 when v(sae)=$half rise=1 from=2.5n to=4.5n
meas tran fall1 when v(qb)=$half fall=1 from=2.5n to=4.5n
set from1 = $&sae1
meas tran low1 min v(q) from=$from1 to=4.5n
meas tran input1 find blsplitb at=$from1
let droop1 = ($rail - low1)/$rail*100
let input1 = input1*1000
echo droop_pct = $&droop1
echo input_mv = $&input1
meas tran sae2 when v(sae)=$half rise=1 from=4.5n to=6.5n
meas tran fall2 when v(q)=$half fall=1 from=4.5n to=6.5n
set from2 = $&sae2
meas tran low2 min v(qb) from=$from2 to=6.5n
meas tran input2 find blsplit at=$from2
let droop2 = ($rail - low2)/$rail*100
let input2 = input2*1000
echo droop_pct = $&droop2
echo input_mv = $&input2
meas tran sae3 when v(sae)=$half rise=1 from=6.5n to=8.5n
meas tran fall3 when v(qb)=$half fall=1 from=6.5n to=8.5n
set from3 = $&sae3
meas tran low3 min v(q) from=$from3 to=8.5n
meas tran input3 find blsplitb at=$from3
let droop3 = ($rail - low3)/$rail*100
let input3 = input3*1000
echo droop_pct = $&droop3
echo input_mv = $&input3
let latency0 = (fall0 - sae0)*1e12
echo latency_ps = $&latency0
let latency1 = (fall1 - sae1)*1e12
echo latency_ps = $&latency1
meas tran residue find latsplitb at=2.6n
let residue = abs(residue)*1000
echo residue_mv = $&residue
.endc"}
