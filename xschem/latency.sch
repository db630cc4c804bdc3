v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latency bench of els_sa: four reads with the latch-node preset, after a read of the opposite data} -1000 -1100 0 0 0.7 0.7 {}
T {the subcircuits, out_load and oe_delay come with the sign-off includes; vdd and vddl with the corner} -1000 -1040 0 0 0.3 0.3 {}
T {bench parameters; the control block sets the wordline widths, access times and driver delays} -1000 -980 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 -920 0 0 {name=parameters only_toplevel=false place=header value=".param tr=20p edge=\{tr/2\} cycle=2n t0=0.8n tpre=0.25n gap=50p window=0.7n lead=30p overlap=30p
.param t1=\{t0+cycle\} t2=\{t0+2*cycle\} t3=\{t0+3*cycle\}
.param tw0=0.1n tw1=0.1n tw2=0.1n tw3=0.1n ta0=0.5n ta1=0.5n ta2=0.5n ta3=0.5n
.param s0=\{t0+ta0+lead\} s1=\{t1+ta1+lead\} s2=\{t2+ta2+lead\} s3=\{t3+ta3+lead\}
.param rise_acc=50p fall_acc=50p rise_accb=50p fall_accb=50p rise_preb=50p fall_preb=50p
.param rise_sae=50p fall_sae=50p rise_saeb=50p fall_saeb=50p rise_oeb=50p fall_oeb=50p
.param rise_wl=60p"}
T {timing, read by the control block} 600 -980 0 0 0.3 0.3 {}
C {vsource.sym} 620 -860 0 0 {name=vtiming_t0 value=\{t0\}}
C {lab_pin.sym} 620 -890 1 0 {name=ltiming_t0 lab=timing_t0}
C {gnd.sym} 620 -830 0 0 {name=gtiming_t0 lab=0}
C {vsource.sym} 780 -860 0 0 {name=vtiming_cycle value=\{cycle\}}
C {lab_pin.sym} 780 -890 1 0 {name=ltiming_cycle lab=timing_cycle}
C {gnd.sym} 780 -830 0 0 {name=gtiming_cycle lab=0}
T {supplies} -1000 -560 0 0 0.4 0.4 {}
C {vsource.sym} -900 -430 0 0 {name=vh value=\{vdd\}}
C {lab_pin.sym} -900 -460 1 0 {name=lvh lab=vddh}
C {gnd.sym} -900 -400 0 0 {name=gvh lab=0}
C {vsource.sym} -720 -430 0 0 {name=vnw value=\{vdd\}}
C {lab_pin.sym} -720 -460 1 0 {name=lvnw lab=vnw}
C {gnd.sym} -720 -400 0 0 {name=gvnw lab=0}
C {vsource.sym} -540 -430 0 0 {name=vl value=\{vddl\}}
C {lab_pin.sym} -540 -460 1 0 {name=lvl lab=vddl}
C {gnd.sym} -540 -400 0 0 {name=gvl lab=0}
C {vsource.sym} -360 -430 0 0 {name=vdrv value=\{vdd\}}
C {lab_pin.sym} -360 -460 1 0 {name=lvdrv lab=vdrv}
C {gnd.sym} -360 -400 0 0 {name=gvdrv lab=0}
C {vsource.sym} -180 -430 0 0 {name=vcell value=\{vdd\}}
C {lab_pin.sym} -180 -460 1 0 {name=lvcell lab=vcell}
C {gnd.sym} -180 -400 0 0 {name=gvcell lab=0}
T {cell, column and output loads} -600 -240 0 0 0.4 0.4 {}
C {els_sa.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -20 0 0 {name=ldut_sll lab=sll}
C {lab_pin.sym} -180 20 0 0 {name=ldut_slr lab=slr}
C {lab_pin.sym} 180 -20 0 1 {name=ldut_q lab=q}
C {lab_pin.sym} 180 20 0 1 {name=ldut_qb lab=qb}
C {lab_pin.sym} -20 -100 1 0 {name=ldut_vddh lab=vddh}
C {lab_pin.sym} 20 -100 1 0 {name=ldut_vnw lab=vnw}
C {lab_pin.sym} -120 100 3 0 {name=ldut_sae lab=sae}
C {lab_pin.sym} -80 100 3 0 {name=ldut_saeb lab=saeb}
C {lab_pin.sym} -40 100 3 0 {name=ldut_acc lab=acc}
C {lab_pin.sym} 0 100 3 0 {name=ldut_accb lab=accb}
C {lab_pin.sym} 40 100 3 0 {name=ldut_preb lab=preb}
C {lab_pin.sym} 80 100 3 0 {name=ldut_oeb lab=oeb}
C {gnd.sym} 120 100 0 0 {name=gdut lab=0}
C {capa.sym} 320 10 0 0 {name=cq value=\{out_load\} format="@name @pinlist @value"}
C {lab_pin.sym} 320 -20 0 0 {name=lcq lab=q}
C {gnd.sym} 320 40 0 0 {name=gcq lab=0}
C {capa.sym} 420 10 0 0 {name=cqb value=\{out_load\} format="@name @pinlist @value"}
C {lab_pin.sym} 420 -20 0 0 {name=lcqb lab=qb}
C {gnd.sym} 420 40 0 0 {name=gcqb lab=0}
C {column16.sym} -400 0 0 0 {name=xcol}
C {lab_pin.sym} -520 0 0 0 {name=lcol_wl lab=wl0,wl1,14*(0)}
T {rows 2 to 15 held off} -700 20 0 0 0.25 0.25 {}
C {lab_pin.sym} -280 -20 0 1 {name=lcol_bl lab=sll}
C {lab_pin.sym} -280 20 0 1 {name=lcol_blb lab=slr}
C {lab_pin.sym} -420 -100 1 0 {name=lcol_vcell lab=vcell}
C {lab_pin.sym} -380 -100 1 0 {name=lcol_vddl lab=vddl}
C {lab_pin.sym} -340 -100 1 0 {name=lcol_vnw lab=vnw}
C {lab_pin.sym} -420 100 3 0 {name=lcol_pchb lab=pchb}
C {gnd.sym} -380 100 0 0 {name=gcol lab=0}
T {row and bank drivers} -1000 200 0 0 0.4 0.4 {}
C {bank_driver.sym} -300 400 0 0 {name=xbank}
C {lab_pin.sym} -440 350 0 0 {name=lbank_in_sae lab=in_sae}
C {lab_pin.sym} -160 350 0 1 {name=lbank_sae lab=sae}
C {lab_pin.sym} -440 370 0 0 {name=lbank_in_saeb lab=in_saeb}
C {lab_pin.sym} -160 370 0 1 {name=lbank_saeb lab=saeb}
C {lab_pin.sym} -440 390 0 0 {name=lbank_in_acc lab=in_acc}
C {lab_pin.sym} -160 390 0 1 {name=lbank_acc lab=acc}
C {lab_pin.sym} -440 410 0 0 {name=lbank_in_accb lab=in_accb}
C {lab_pin.sym} -160 410 0 1 {name=lbank_accb lab=accb}
C {lab_pin.sym} -440 430 0 0 {name=lbank_in_preb lab=in_preb}
C {lab_pin.sym} -160 430 0 1 {name=lbank_preb lab=preb}
C {lab_pin.sym} -440 450 0 0 {name=lbank_in_oeb lab=in_oeb}
C {lab_pin.sym} -160 450 0 1 {name=lbank_oeb lab=oeb}
C {lab_pin.sym} -320 300 1 0 {name=lbank_vddh lab=vdrv}
C {lab_pin.sym} -280 300 1 0 {name=lbank_vbl lab=vddl}
C {gnd.sym} -300 500 0 0 {name=gbank lab=0}
C {wl_buffer.sym} -800 300 0 0 {name=xwl0}
C {lab_pin.sym} -860 300 0 0 {name=lwl0_in lab=in_wl0}
C {lab_pin.sym} -740 300 0 1 {name=lwl0 lab=wl0}
C {lab_pin.sym} -800 260 1 0 {name=lwl0_vddh lab=vdrv}
C {gnd.sym} -800 340 0 0 {name=gwl0 lab=0}
C {wl_buffer.sym} -800 460 0 0 {name=xwl1}
C {lab_pin.sym} -860 460 0 0 {name=lwl1_in lab=in_wl1}
C {lab_pin.sym} -740 460 0 1 {name=lwl1 lab=wl1}
C {lab_pin.sym} -800 420 1 0 {name=lwl1_vddh lab=vdrv}
C {gnd.sym} -800 500 0 0 {name=gwl1 lab=0}
C {pch_buffer.sym} -800 620 0 0 {name=xpch}
C {lab_pin.sym} -860 620 0 0 {name=lpch_in lab=in_pch}
C {lab_pin.sym} -740 620 0 1 {name=lpch lab=pchb}
C {lab_pin.sym} -800 580 1 0 {name=lpch_vddh lab=vdrv}
C {gnd.sym} -800 660 0 0 {name=gpch lab=0}
T {driver inputs: each edge is placed so that it reaches its pin at VDDH/2 at the planned time} -1000 760 0 0 0.3 0.3 {}
C {vsource.sym} -900 880 0 0 {name=vin_sae value="pwl(0 0 \{s0-rise_sae-edge\} 0 \{s0-rise_sae+edge\} \{vdd\} \{s0+window-fall_sae-edge\} \{vdd\} \{s0+window-fall_sae+edge\} 0 \{s1-rise_sae-edge\} 0 \{s1-rise_sae+edge\} \{vdd\} \{s1+window-fall_sae-edge\} \{vdd\} \{s1+window-fall_sae+edge\} 0 \{s2-rise_sae-edge\} 0 \{s2-rise_sae+edge\} \{vdd\} \{s2+window-fall_sae-edge\} \{vdd\} \{s2+window-fall_sae+edge\} 0 \{s3-rise_sae-edge\} 0 \{s3-rise_sae+edge\} \{vdd\} \{s3+window-fall_sae-edge\} \{vdd\} \{s3+window-fall_sae+edge\} 0)"}
C {lab_pin.sym} -900 850 1 0 {name=lin_sae_src lab=in_sae}
C {gnd.sym} -900 910 0 0 {name=gin_sae_src lab=0}
C {vsource.sym} -700 880 0 0 {name=vin_saeb value="pwl(0 \{vdd\} \{s0-fall_saeb-edge\} \{vdd\} \{s0-fall_saeb+edge\} 0 \{s0+window-rise_saeb-edge\} 0 \{s0+window-rise_saeb+edge\} \{vdd\} \{s1-fall_saeb-edge\} \{vdd\} \{s1-fall_saeb+edge\} 0 \{s1+window-rise_saeb-edge\} 0 \{s1+window-rise_saeb+edge\} \{vdd\} \{s2-fall_saeb-edge\} \{vdd\} \{s2-fall_saeb+edge\} 0 \{s2+window-rise_saeb-edge\} 0 \{s2+window-rise_saeb+edge\} \{vdd\} \{s3-fall_saeb-edge\} \{vdd\} \{s3-fall_saeb+edge\} 0 \{s3+window-rise_saeb-edge\} 0 \{s3+window-rise_saeb+edge\} \{vdd\})"}
C {lab_pin.sym} -700 850 1 0 {name=lin_saeb_src lab=in_saeb}
C {gnd.sym} -700 910 0 0 {name=gin_saeb_src lab=0}
C {vsource.sym} -500 880 0 0 {name=vin_acc value="pwl(0 \{vdd\} \{tpre-fall_acc-edge\} \{vdd\} \{tpre-fall_acc+edge\} 0 \{t0-rise_acc-edge\} 0 \{t0-rise_acc+edge\} \{vdd\} \{t0+ta0-fall_acc-edge\} \{vdd\} \{t0+ta0-fall_acc+edge\} 0 \{t1-rise_acc-edge\} 0 \{t1-rise_acc+edge\} \{vdd\} \{t1+ta1-fall_acc-edge\} \{vdd\} \{t1+ta1-fall_acc+edge\} 0 \{t2-rise_acc-edge\} 0 \{t2-rise_acc+edge\} \{vdd\} \{t2+ta2-fall_acc-edge\} \{vdd\} \{t2+ta2-fall_acc+edge\} 0 \{t3-rise_acc-edge\} 0 \{t3-rise_acc+edge\} \{vdd\} \{t3+ta3-fall_acc-edge\} \{vdd\} \{t3+ta3-fall_acc+edge\} 0)"}
C {lab_pin.sym} -500 850 1 0 {name=lin_acc_src lab=in_acc}
C {gnd.sym} -500 910 0 0 {name=gin_acc_src lab=0}
C {vsource.sym} -300 880 0 0 {name=vin_accb value="pwl(0 0 \{tpre-rise_accb-edge\} 0 \{tpre-rise_accb+edge\} \{vdd\} \{t0-fall_accb-edge\} \{vdd\} \{t0-fall_accb+edge\} 0 \{t0+ta0-rise_accb-edge\} 0 \{t0+ta0-rise_accb+edge\} \{vdd\} \{t1-fall_accb-edge\} \{vdd\} \{t1-fall_accb+edge\} 0 \{t1+ta1-rise_accb-edge\} 0 \{t1+ta1-rise_accb+edge\} \{vdd\} \{t2-fall_accb-edge\} \{vdd\} \{t2-fall_accb+edge\} 0 \{t2+ta2-rise_accb-edge\} 0 \{t2+ta2-rise_accb+edge\} \{vdd\} \{t3-fall_accb-edge\} \{vdd\} \{t3-fall_accb+edge\} 0 \{t3+ta3-rise_accb-edge\} 0 \{t3+ta3-rise_accb+edge\} \{vdd\})"}
C {lab_pin.sym} -300 850 1 0 {name=lin_accb_src lab=in_accb}
C {gnd.sym} -300 910 0 0 {name=gin_accb_src lab=0}
C {vsource.sym} -100 880 0 0 {name=vin_preb value="pwl(0 \{vdd\} \{tpre+gap-fall_preb-edge\} \{vdd\} \{tpre+gap-fall_preb+edge\} 0 \{t0+overlap-rise_preb-edge\} 0 \{t0+overlap-rise_preb+edge\} \{vdd\} \{s0+window+gap-fall_preb-edge\} \{vdd\} \{s0+window+gap-fall_preb+edge\} 0 \{t1+overlap-rise_preb-edge\} 0 \{t1+overlap-rise_preb+edge\} \{vdd\} \{s1+window+gap-fall_preb-edge\} \{vdd\} \{s1+window+gap-fall_preb+edge\} 0 \{t2+overlap-rise_preb-edge\} 0 \{t2+overlap-rise_preb+edge\} \{vdd\} \{s2+window+gap-fall_preb-edge\} \{vdd\} \{s2+window+gap-fall_preb+edge\} 0 \{t3+overlap-rise_preb-edge\} 0 \{t3+overlap-rise_preb+edge\} \{vdd\} \{s3+window+gap-fall_preb-edge\} \{vdd\} \{s3+window+gap-fall_preb+edge\} 0)"}
C {lab_pin.sym} -100 850 1 0 {name=lin_preb_src lab=in_preb}
C {gnd.sym} -100 910 0 0 {name=gin_preb_src lab=0}
C {vsource.sym} -900 1040 0 0 {name=vin_oeb value="pwl(0 \{vdd\} \{s0+oe_delay-fall_oeb-edge\} \{vdd\} \{s0+oe_delay-fall_oeb+edge\} 0 \{s0+window-0.1n-rise_oeb-edge\} 0 \{s0+window-0.1n-rise_oeb+edge\} \{vdd\} \{s1+oe_delay-fall_oeb-edge\} \{vdd\} \{s1+oe_delay-fall_oeb+edge\} 0 \{s1+window-0.1n-rise_oeb-edge\} 0 \{s1+window-0.1n-rise_oeb+edge\} \{vdd\} \{s2+oe_delay-fall_oeb-edge\} \{vdd\} \{s2+oe_delay-fall_oeb+edge\} 0 \{s2+window-0.1n-rise_oeb-edge\} 0 \{s2+window-0.1n-rise_oeb+edge\} \{vdd\} \{s3+oe_delay-fall_oeb-edge\} \{vdd\} \{s3+oe_delay-fall_oeb+edge\} 0 \{s3+window-0.1n-rise_oeb-edge\} 0 \{s3+window-0.1n-rise_oeb+edge\} \{vdd\})"}
C {lab_pin.sym} -900 1010 1 0 {name=lin_oeb_src lab=in_oeb}
C {gnd.sym} -900 1070 0 0 {name=gin_oeb_src lab=0}
C {vsource.sym} -700 1040 0 0 {name=vin_wl0 value="pwl(0 0 \{t0+overlap-rise_wl-edge\} 0 \{t0+overlap-rise_wl+edge\} \{vdd\} \{t0+overlap+tw0-rise_wl-edge\} \{vdd\} \{t0+overlap+tw0-rise_wl+edge\} 0 \{t2+overlap-rise_wl-edge\} 0 \{t2+overlap-rise_wl+edge\} \{vdd\} \{t2+overlap+tw2-rise_wl-edge\} \{vdd\} \{t2+overlap+tw2-rise_wl+edge\} 0)"}
C {lab_pin.sym} -700 1010 1 0 {name=lin_wl0_src lab=in_wl0}
C {gnd.sym} -700 1070 0 0 {name=gin_wl0_src lab=0}
C {vsource.sym} -500 1040 0 0 {name=vin_wl1 value="pwl(0 0 \{t1+overlap-rise_wl-edge\} 0 \{t1+overlap-rise_wl+edge\} \{vdd\} \{t1+overlap+tw1-rise_wl-edge\} \{vdd\} \{t1+overlap+tw1-rise_wl+edge\} 0 \{t3+overlap-rise_wl-edge\} 0 \{t3+overlap-rise_wl+edge\} \{vdd\} \{t3+overlap+tw3-rise_wl-edge\} \{vdd\} \{t3+overlap+tw3-rise_wl+edge\} 0)"}
C {lab_pin.sym} -500 1010 1 0 {name=lin_wl1_src lab=in_wl1}
C {gnd.sym} -500 1070 0 0 {name=gin_wl1_src lab=0}
C {vsource.sym} -300 1040 0 0 {name=vin_pch value="pwl(0 0 \{t0-0.2n-edge\} 0 \{t0-0.2n+edge\} \{vdd\} \{s0+0.1n-edge\} \{vdd\} \{s0+0.1n+edge\} 0 \{t1-0.2n-edge\} 0 \{t1-0.2n+edge\} \{vdd\} \{s1+0.1n-edge\} \{vdd\} \{s1+0.1n+edge\} 0 \{t2-0.2n-edge\} 0 \{t2-0.2n+edge\} \{vdd\} \{s2+0.1n-edge\} \{vdd\} \{s2+0.1n+edge\} 0 \{t3-0.2n-edge\} 0 \{t3-0.2n+edge\} \{vdd\} \{s3+0.1n-edge\} \{vdd\} \{s3+0.1n+edge\} 0)"}
C {lab_pin.sym} -300 1010 1 0 {name=lin_pch_src lab=in_pch}
C {gnd.sym} -300 1070 0 0 {name=gin_pch_src lab=0}
T {stored data: rows other than 1 store 0, so their leakage opposes the read of row 1} -1000 1240 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 1300 0 0 {name=initial_state only_toplevel=false value=".ic v(xcol.q0)=0 v(xcol.q1)=\{vdd\} v(xcol.q2)=0 v(xcol.q3)=0 v(xcol.q4)=0 v(xcol.q5)=0 v(xcol.q6)=0 v(xcol.q7)=0 v(xcol.q8)=0 v(xcol.q9)=0 v(xcol.q10)=0 v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0 v(xcol.q15)=0
.ic v(xcol.qb0)=\{vdd\} v(xcol.qb1)=0 v(xcol.qb2)=\{vdd\} v(xcol.qb3)=\{vdd\} v(xcol.qb4)=\{vdd\} v(xcol.qb5)=\{vdd\} v(xcol.qb6)=\{vdd\} v(xcol.qb7)=\{vdd\} v(xcol.qb8)=\{vdd\} v(xcol.qb9)=\{vdd\} v(xcol.qb10)=\{vdd\} v(xcol.qb11)=\{vdd\} v(xcol.qb12)=\{vdd\} v(xcol.qb13)=\{vdd\} v(xcol.qb14)=\{vdd\} v(xcol.qb15)=\{vdd\}"}
T {read sequence and measurements} 600 -780 0 0 0.3 0.3 {}
C {code.sym} 600 -720 0 0 {name=control only_toplevel=false value=".control
* reads 0 and 2 pull bl down and drop q, reads 1 and 3 pull blb down and drop qb
setplot const
let target = vector(4)
let target[0] = 0.1
let target[1] = 0.1
let target[2] = 0.072
let target[3] = 0.012
let direction = vector(4)
let direction[0] = 1
let direction[1] = -1
let direction[2] = 1
let direction[3] = -1
let starts = vector(4)
let tw = vector(4)
let lags = vector(4)*0 - 1
let point_w = vector(16)*0 - 1
let point_q = vector(16)*0 - 1
setplot

* timing from the bench parameters
op
let cycle = v(timing_cycle)
let tstop = v(timing_t0) + 4*cycle
set cycle = $&cycle
set tstop = $&tstop
foreach k 0 1 2 3
  let starts[$k] = v(timing_t0) + $k*$cycle
end

* The first run samples the settled split at four wordline pulses that bracket the goals at every
* corner, one a read, with the access gates held open long after the wordline.
let tw[0] = 40p
let tw[1] = 70p
let tw[2] = 110p
let tw[3] = 170p
foreach k 0 1 2 3
  let value = tw[$k]
  alterparam tw$k = $&value
  let value = tw[$k] + 0.35n
  alterparam ta$k = $&value
end

* five runs: the samples, then four steps of each read's wordline pulse
set run = 1
repeat 5
  reset
  tran 2p $tstop
  meas tran vrail find v(vddh) at=0.05n
  set rail = $&vrail
  let vhalf = vrail/2
  set half = $&vhalf

  * driver delays from input to pin at VDDH/2, for the next run
  foreach line acc accb preb sae saeb oeb
    meas tran input_rise when v(in_$line)=$half rise=1
    meas tran pin_rise when v($line)=$half rise=1
    meas tran input_fall when v(in_$line)=$half fall=1
    meas tran pin_fall when v($line)=$half fall=1
    let delay = pin_rise - input_rise
    alterparam rise_$line = $&delay
    let delay = pin_fall - input_fall
    alterparam fall_$line = $&delay
  end

  * the wordline's rise delay from the widest pulse of the samples, the only one sure to be whole
  if $run = 1
    let last = starts[3] - 0.1n
    meas tran input_rise when v(in_wl1)=$half rise=1 from=$&last
    meas tran pin_rise when v(wl1)=$half rise=1 from=$&last
    let delay = pin_rise - input_rise
    alterparam rise_wl = $&delay
  end

  if $run < 5
    foreach k 0 1 2 3
      let start = starts[$k]
      let early = start - 0.1n
      let split = direction[$k]*(v(slr)-v(sll))
      let latch = direction[$k]*(v(xdut.outr)-v(xdut.outl))
      let n = $k + 1
      meas tran sense when v(sae)=$half rise=$&n
      meas tran settled find split at=$&sense
      let root = 0
      if settled > 0
        let root = sqrt(settled)
      end
      let slot = ($run - 1)*4 + $k
      set slot = $&slot
      let point_w[$slot] = tw[$k]
      let point_q[$slot] = root
      let width_ps = tw[$k]*1e12
      let split_mv = settled*1000
      echo search: run $run read $k wordline $&width_ps ps split $&split_mv mV

      * Samples with a clear split give the lag from the end of the wordline pulse to the latch
      * split reaching 95% of the bitline split just before the access gates close.
      if $run = 1
        let m = $k + 2
        meas tran shut when v(acc)=$half fall=$&m
        let before = shut - 20p
        meas tran plateau find split at=$&before
        if plateau > 0.02
          let fire = 0.95*plateau
          meas tran tracked when latch=$&fire rise=1 from=$&early
          let lags[$k] = tracked - start - tw[$k]
        end
      end
    end

    * Each read's next pulse, interpolated in the square root of the settled split, which grows
    * about linearly with the width of a short wordline pulse.
    let lag = vecmax(lags)
    foreach k 0 1 2 3
      let want = sqrt(target[$k])
      * the nearest samples below and above the goal, among the runs so far
      let last = 4*$run - 1
      let low_w = 0
      let low_q = 0
      let high_w = 1
      let high_q = 0
      let found_low = 0
      let found_high = 0
      let widest = 0
      let narrowest = 1
      foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let w = point_w[$index]
        let root = point_q[$index]
        if $index <= last
          if root >= 0
            if root <= want
              if w >= low_w
                let low_w = w
                let low_q = root
                let found_low = 1
              end
            end
            if root >= want
              if w <= high_w
                let high_w = w
                let high_q = root
                let found_high = 1
              end
            end
            if w > widest
              let widest = w
            end
            if w < narrowest
              let narrowest = w
            end
          end
        end
      end
      let next_width = 1.5*widest
      if found_high
        let next_width = 0.7*narrowest
        if found_low
          let next_width = (low_w + high_w)/2
          if high_q > low_q
            let next_width = low_w + (want - low_q)*(high_w - low_w)/(high_q - low_q)
          end
        end
      end

      * from the third run on, a secant through the read's own last two pulses, which share the
      * access timing, unless it reaches further than their spacing
      if $run >= 3
        let now = 4*($run - 1) + $k
        let before = 4*($run - 2) + $k
        set now = $&now
        set before = $&before
        let w1 = point_w[$before]
        let q1 = point_q[$before]
        let w2 = point_w[$now]
        let q2 = point_q[$now]
        if abs(q2 - q1) > 1e-3
          let secant = w2 + (want - q2)*(w2 - w1)/(q2 - q1)
          if abs(secant - w2) <= abs(w2 - w1)
            let next_width = secant
          end
        end
      end
      let tw[$k] = next_width
      let value = next_width
      alterparam tw$k = $&value
      let value = next_width + lag
      alterparam ta$k = $&value
    end
  end
  let next = $run + 1
  set run = $&next
end

* final measurements
* A failed measure leaves the old vector in place, so each one is cleared first and a missing
* node leaves its peak at a marker that voids the figure.
let finish = starts[3] + $cycle
let peaks = vector(8)*0 - 1e3
let count = 0
foreach node outl outr outlb outrb head foot enl enr
  unlet excursion peak
  let excursion = v(xdut.$node) - v(vddh)
  meas tran peak max excursion from=0.1n to=$&finish
  let peaks[count] = peak
  let peak_mv = peak*1000
  echo overshoot_mv_$node = $&peak_mv
  let count = count + 1
end
let overshoot = vecmax(peaks)
if overshoot < 0
  let overshoot = 0
end
let overshoot_pct = overshoot/$rail*100
if vecmin(peaks) < -100
  echo overshoot_pct = failed
else
  echo overshoot_pct = $&overshoot_pct
end

* stored data: after each read, every cell must hold the value that it held at the start, on the
* side of VDDH/2 that it started on. A missing node or a failed measure counts as a flipped cell.
let flipped = vector(4)*0
let weakest = 1e3
let weakest_row = -1
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  unlet stored start_level least
  let start_level = 0
  let least = -1e3
  let stored = v(xcol.q$row) - v(xcol.qb$row)
  meas tran start_level find stored at=50p
  if abs(start_level) > $rail/2
    let held = stored*start_level/abs(start_level)
    meas tran least min held from=0.1n to=$tstop
  end
  if least < weakest
    let weakest = least
    let weakest_row = $row
  end
  foreach k 0 1 2 3
    unlet end_level
    let end_level = 0
    let check = starts[$k] + $cycle - 0.1n
    meas tran end_level find stored at=$&check
    let kept = 0
    if start_level*end_level > 0
      if abs(end_level) > $rail/2
        let kept = 1
      end
    end
    if kept = 0
      let flipped[$k] = flipped[$k] + 1
    end
  end
end
echo storage_margin_v = $&weakest
echo storage_margin_row = $&weakest_row

foreach k 0 1 2 3
  let start = starts[$k]
  let finish = start + $cycle
  let split = direction[$k]*(v(slr)-v(sll))
  let latch = direction[$k]*(v(xdut.outr)-v(xdut.outl))
  set falling = q
  set steady = qb
  if direction[$k] < 0
    set falling = qb
    set steady = q
  end
  let first = $k + 1
  let second = $k + 2
  let previous = start - $cycle
  unlet acc_open accb_open acc_shut accb_shut acc_parked accb_parked preset_start preset_end
  unlet next_preset sense output_off input sensed level common fall low residue latency droop input_mv latch_mv
  unlet residue_mv

  * enable order at the pins, at VDDH/2
  meas tran acc_open when v(acc)=$half rise=$&first
  meas tran accb_open when v(accb)=$half fall=$&first
  meas tran acc_shut when v(acc)=$half fall=$&second
  meas tran accb_shut when v(accb)=$half rise=$&second
  meas tran acc_parked when v(acc)=$half fall=$&first
  meas tran accb_parked when v(accb)=$half rise=$&first
  meas tran preset_start when v(preb)=$half fall=$&first
  meas tran preset_end when v(preb)=$half rise=$&first
  meas tran next_preset when v(preb)=$half fall=$&second
  meas tran sense when v(sae)=$half rise=$&first
  meas tran output_off when v(oeb)=$half rise=$&first
  let margin = vector(9)*0 - 1e3
  let margin[0] = preset_start - acc_parked
  let margin[1] = preset_start - accb_parked
  let margin[2] = sense - acc_shut
  let margin[3] = sense - accb_shut
  let margin[4] = preset_end - acc_open - 20p
  let margin[5] = 40p - (preset_end - acc_open)
  let margin[6] = preset_end - accb_open - 20p
  let margin[7] = 40p - (preset_end - accb_open)
  let margin[8] = next_preset - output_off
  let margin = margin*1e12

  * every edge counted for this read must lie within a cycle of its start
  let edges = vector(11)*0 - 1e3
  let edges[0] = acc_open
  let edges[1] = accb_open
  let edges[2] = acc_shut
  let edges[3] = accb_shut
  let edges[4] = acc_parked
  let edges[5] = accb_parked
  let edges[6] = preset_start
  let edges[7] = preset_end
  let edges[8] = next_preset
  let edges[9] = sense
  let edges[10] = output_off
  if vecmin(edges) < previous
    let margin[0] = -1e3
  end
  if vecmax(edges) > finish
    let margin[0] = -1e3
  end
  let value = margin[0]
  echo margin_preset_acc_ps = $&value
  let value = margin[1]
  echo margin_preset_accb_ps = $&value
  let value = margin[2]
  echo margin_sense_acc_ps = $&value
  let value = margin[3]
  echo margin_sense_accb_ps = $&value
  let value = margin[4]
  echo margin_overlap_acc_min_ps = $&value
  let value = margin[5]
  echo margin_overlap_acc_max_ps = $&value
  let value = margin[6]
  echo margin_overlap_accb_min_ps = $&value
  let value = margin[7]
  echo margin_overlap_accb_max_ps = $&value
  let value = margin[8]
  echo margin_output_preset_ps = $&value

  * input, latency and droop of the read
  meas tran input find split at=$&sense
  meas tran sensed find latch at=$&sense
  let level = (v(xdut.outr) + v(xdut.outl))/2
  meas tran common find level at=$&sense
  meas tran fall when v($falling)=$half fall=1 from=$&sense to=$&finish
  meas tran low min v($steady) from=$&sense to=$&finish
  let input_mv = input*1000
  let latch_mv = sensed*1000
  let latency = (fall - sense)*1e12
  let droop = ($rail - low)/$rail*100
  echo input_mv = $&input_mv
  echo latch_mv = $&latch_mv
  echo common_v = $&common
  unlet peak_sll peak_slr
  meas tran peak_sll max v(sll) from=$&start to=$&finish
  meas tran peak_slr max v(slr) from=$&start to=$&finish
  let peaks = vector(2)*0 - 1
  let peaks[0] = peak_sll
  let peaks[1] = peak_slr
  let bitline_peak = vecmax(peaks)
  echo bitline_peak_v = $&bitline_peak
  let value = flipped[$k]
  echo flipped_cells = $&value
  if flipped[$k] > 0
    echo read $k leaves $&value stored cells flipped
    echo droop_pct = failed
    if $k < 2
      echo latency_ps = failed
    end
  else
  if vecmin(margin) < 0
    echo read $k has a negative enable margin
    echo droop_pct = failed
    if $k < 2
      echo latency_ps = failed
    end
  else
    echo droop_pct = $&droop
    if $k < 2
      echo latency_ps = $&latency
    end
  end
  end

  * split carried into the read of opposite data
  if $k = 1
    meas tran residue find latch at=$&acc_open
    let residue_mv = abs(residue)*1000
    echo residue_mv = $&residue_mv
  end
end
.endc"}
