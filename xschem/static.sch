v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static current bench of els_sa: one read of row 0, then idle with the access gates on and the preset off} -1000 -1100 0 0 0.7 0.7 {}
T {the subcircuits, out_load and oe_delay come with the sign-off includes; vdd and vddl with the corner} -1000 -1040 0 0 0.3 0.3 {}
T {bench parameters; the control block sets the driver delays} -1000 -980 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 -920 0 0 {name=parameters only_toplevel=false place=header value="* The trapezoidal rule rings on the sense sources' currents once the steps grow long in the tail,
* so the bench integrates with Gear.
.option method=gear
.param tr=20p edge=\{tr/2\} cycle=2n t0=0.8n tpre=0.25n gap=50p window=0.7n lead=30p overlap=30p
.param tw=0.2n ta=0.5n tail=10m
.param s0=\{t0+ta+lead\} tidle=\{t0+cycle\} finish=\{tidle+tail\}
.param rise_acc=50p fall_acc=50p rise_accb=50p fall_accb=50p rise_preb=50p fall_preb=50p
.param rise_sae=50p fall_sae=50p rise_saeb=50p fall_saeb=50p rise_oeb=50p fall_oeb=50p
.param rise_wl0=60p fall_wl0=60p rise_pchb=50p fall_pchb=50p"}
T {timing, read by the control block} 600 -980 0 0 0.3 0.3 {}
C {vsource.sym} 620 -860 0 0 {name=vtiming_idle value=\{tidle\}}
C {lab_pin.sym} 620 -890 1 0 {name=ltiming_idle lab=timing_idle}
C {gnd.sym} 620 -830 0 0 {name=gtiming_idle lab=0}
C {vsource.sym} 780 -860 0 0 {name=vtiming_finish value=\{finish\}}
C {lab_pin.sym} 780 -890 1 0 {name=ltiming_finish lab=timing_finish}
C {gnd.sym} 780 -830 0 0 {name=gtiming_finish lab=0}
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
T {sense sources: the cell's own vddh, vnw and bitline currents, apart from the column's and the drivers'} 0 -560 0 0 0.3 0.3 {}
C {vsource.sym} 40 -430 0 0 {name=vsense_vddh value=0}
C {lab_pin.sym} 40 -460 1 0 {name=lsense_vddh_supply lab=vddh}
C {lab_pin.sym} 40 -400 3 0 {name=lsense_vddh_cell lab=dut_vddh}
C {vsource.sym} 200 -430 0 0 {name=vsense_vnw value=0}
C {lab_pin.sym} 200 -460 1 0 {name=lsense_vnw_supply lab=vnw}
C {lab_pin.sym} 200 -400 3 0 {name=lsense_vnw_cell lab=dut_vnw}
C {vsource.sym} 360 -430 0 0 {name=vsense_sll value=0}
C {lab_pin.sym} 360 -460 1 0 {name=lsense_sll_line lab=bl}
C {lab_pin.sym} 360 -400 3 0 {name=lsense_sll_cell lab=sll}
C {vsource.sym} 520 -430 0 0 {name=vsense_slr value=0}
C {lab_pin.sym} 520 -460 1 0 {name=lsense_slr_line lab=blb}
C {lab_pin.sym} 520 -400 3 0 {name=lsense_slr_cell lab=slr}
T {cell, column and output loads} -600 -240 0 0 0.4 0.4 {}
C {els_sa.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -20 0 0 {name=ldut_sll lab=sll}
C {lab_pin.sym} -180 20 0 0 {name=ldut_slr lab=slr}
C {lab_pin.sym} 180 -20 0 1 {name=ldut_q lab=q}
C {lab_pin.sym} 180 20 0 1 {name=ldut_qb lab=qb}
C {lab_pin.sym} -20 -100 1 0 {name=ldut_vddh lab=dut_vddh}
C {lab_pin.sym} 20 -100 1 0 {name=ldut_vnw lab=dut_vnw}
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
C {lab_pin.sym} -280 -20 0 1 {name=lcol_bl lab=bl}
C {lab_pin.sym} -280 20 0 1 {name=lcol_blb lab=blb}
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
C {lab_pin.sym} -860 620 0 0 {name=lpch_in lab=in_pchb}
C {lab_pin.sym} -740 620 0 1 {name=lpch lab=pchb}
C {lab_pin.sym} -800 580 1 0 {name=lpch_vddh lab=vdrv}
C {gnd.sym} -800 660 0 0 {name=gpch lab=0}
T {driver inputs: each edge is placed so that it reaches its pin at VDDH/2 at the planned time} -1000 760 0 0 0.3 0.3 {}
C {vsource.sym} -900 880 0 0 {name=vin_sae value="pwl(0 0 \{s0-rise_sae-edge\} 0 \{s0-rise_sae+edge\} \{vdd\} \{s0+window-fall_sae-edge\} \{vdd\} \{s0+window-fall_sae+edge\} 0)"}
C {lab_pin.sym} -900 850 1 0 {name=lin_sae_src lab=in_sae}
C {gnd.sym} -900 910 0 0 {name=gin_sae_src lab=0}
C {vsource.sym} -700 880 0 0 {name=vin_saeb value="pwl(0 \{vdd\} \{s0-fall_saeb-edge\} \{vdd\} \{s0-fall_saeb+edge\} 0 \{s0+window-rise_saeb-edge\} 0 \{s0+window-rise_saeb+edge\} \{vdd\})"}
C {lab_pin.sym} -700 850 1 0 {name=lin_saeb_src lab=in_saeb}
C {gnd.sym} -700 910 0 0 {name=gin_saeb_src lab=0}
C {vsource.sym} -500 880 0 0 {name=vin_acc value="pwl(0 \{vdd\} \{tpre-fall_acc-edge\} \{vdd\} \{tpre-fall_acc+edge\} 0 \{t0-rise_acc-edge\} 0 \{t0-rise_acc+edge\} \{vdd\} \{t0+ta-fall_acc-edge\} \{vdd\} \{t0+ta-fall_acc+edge\} 0 \{tidle-rise_acc-edge\} 0 \{tidle-rise_acc+edge\} \{vdd\})"}
C {lab_pin.sym} -500 850 1 0 {name=lin_acc_src lab=in_acc}
C {gnd.sym} -500 910 0 0 {name=gin_acc_src lab=0}
C {vsource.sym} -300 880 0 0 {name=vin_accb value="pwl(0 0 \{tpre-rise_accb-edge\} 0 \{tpre-rise_accb+edge\} \{vdd\} \{t0-fall_accb-edge\} \{vdd\} \{t0-fall_accb+edge\} 0 \{t0+ta-rise_accb-edge\} 0 \{t0+ta-rise_accb+edge\} \{vdd\} \{tidle-fall_accb-edge\} \{vdd\} \{tidle-fall_accb+edge\} 0)"}
C {lab_pin.sym} -300 850 1 0 {name=lin_accb_src lab=in_accb}
C {gnd.sym} -300 910 0 0 {name=gin_accb_src lab=0}
C {vsource.sym} -100 880 0 0 {name=vin_preb value="pwl(0 \{vdd\} \{tpre+gap-fall_preb-edge\} \{vdd\} \{tpre+gap-fall_preb+edge\} 0 \{t0+overlap-rise_preb-edge\} 0 \{t0+overlap-rise_preb+edge\} \{vdd\} \{s0+window+gap-fall_preb-edge\} \{vdd\} \{s0+window+gap-fall_preb+edge\} 0 \{tidle+overlap-rise_preb-edge\} 0 \{tidle+overlap-rise_preb+edge\} \{vdd\})"}
C {lab_pin.sym} -100 850 1 0 {name=lin_preb_src lab=in_preb}
C {gnd.sym} -100 910 0 0 {name=gin_preb_src lab=0}
C {vsource.sym} -900 1040 0 0 {name=vin_oeb value="pwl(0 \{vdd\} \{s0+oe_delay-fall_oeb-edge\} \{vdd\} \{s0+oe_delay-fall_oeb+edge\} 0 \{s0+window-0.1n-rise_oeb-edge\} 0 \{s0+window-0.1n-rise_oeb+edge\} \{vdd\})"}
C {lab_pin.sym} -900 1010 1 0 {name=lin_oeb_src lab=in_oeb}
C {gnd.sym} -900 1070 0 0 {name=gin_oeb_src lab=0}
C {vsource.sym} -700 1040 0 0 {name=vin_wl0 value="pwl(0 0 \{t0+overlap-rise_wl0-edge\} 0 \{t0+overlap-rise_wl0+edge\} \{vdd\} \{t0+overlap+tw-fall_wl0-edge\} \{vdd\} \{t0+overlap+tw-fall_wl0+edge\} 0)"}
C {lab_pin.sym} -700 1010 1 0 {name=lin_wl0_src lab=in_wl0}
C {gnd.sym} -700 1070 0 0 {name=gin_wl0_src lab=0}
C {vsource.sym} -500 1040 0 0 {name=vin_wl1 value=0}
C {lab_pin.sym} -500 1010 1 0 {name=lin_wl1_src lab=in_wl1}
C {gnd.sym} -500 1070 0 0 {name=gin_wl1_src lab=0}
C {vsource.sym} -300 1040 0 0 {name=vin_pchb value="pwl(0 0 \{t0-0.2n-rise_pchb-edge\} 0 \{t0-0.2n-rise_pchb+edge\} \{vdd\} \{s0+0.1n-fall_pchb-edge\} \{vdd\} \{s0+0.1n-fall_pchb+edge\} 0)"}
C {lab_pin.sym} -300 1010 1 0 {name=lin_pchb_src lab=in_pchb}
C {gnd.sym} -300 1070 0 0 {name=gin_pchb_src lab=0}
T {stored data: rows other than 1 store 0, as in the latency bench} -1000 1240 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 1300 0 0 {name=initial_state only_toplevel=false value=".ic v(xcol.q0)=0 v(xcol.q1)=\{vdd\} v(xcol.q2)=0 v(xcol.q3)=0 v(xcol.q4)=0 v(xcol.q5)=0 v(xcol.q6)=0 v(xcol.q7)=0 v(xcol.q8)=0 v(xcol.q9)=0 v(xcol.q10)=0 v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0 v(xcol.q15)=0
.ic v(xcol.qb0)=\{vdd\} v(xcol.qb1)=0 v(xcol.qb2)=\{vdd\} v(xcol.qb3)=\{vdd\} v(xcol.qb4)=\{vdd\} v(xcol.qb5)=\{vdd\} v(xcol.qb6)=\{vdd\} v(xcol.qb7)=\{vdd\} v(xcol.qb8)=\{vdd\} v(xcol.qb9)=\{vdd\} v(xcol.qb10)=\{vdd\} v(xcol.qb11)=\{vdd\} v(xcol.qb12)=\{vdd\} v(xcol.qb13)=\{vdd\} v(xcol.qb14)=\{vdd\} v(xcol.qb15)=\{vdd\}"}
T {read sequence and measurements} 600 -780 0 0 0.3 0.3 {}
C {code.sym} 600 -720 0 0 {name=control only_toplevel=false value=".control
* timing from the bench parameters
op
let value = v(timing_idle)
set idle = $&value
let value = v(timing_finish)
set finish = $&value
let value = v(timing_idle) + 0.5n
set first_stop = $&value
let value = (v(timing_finish) - v(timing_idle))/200
set longest_step = $&value

* first run: driver delays from input to pin at VDDH/2
tran 2p $first_stop
meas tran vrail find v(vddh) at=0.05n
let vhalf = vrail/2
set half = $&vhalf
foreach line acc accb preb sae saeb oeb wl0 pchb
  unlet input_rise pin_rise input_fall pin_fall delay
  meas tran input_rise when v(in_$line)=$half rise=1
  meas tran pin_rise when v($line)=$half rise=1
  meas tran input_fall when v(in_$line)=$half fall=1
  meas tran pin_fall when v($line)=$half fall=1
  let delay = pin_rise - input_rise
  alterparam rise_$line = $&delay
  unlet delay
  let delay = pin_fall - input_fall
  alterparam fall_$line = $&delay
end

* The measured run may take long steps in the idle tail, where nothing switches; the edges of the
* read still set breakpoints.
reset
tran 2p $finish 0 $longest_step

* final measurements
* A failed measure leaves the old vector in place, so each one is cleared first, and a part that
* cannot be measured keeps its marker, which voids the sum.

* read of row 0: q falls and qb stays high
unlet sense input fall low
let right = 0
meas tran sense when v(sae)=$half rise=1
let split = v(slr) - v(sll)
meas tran input find split at=$&sense
meas tran fall when v(q)=$half fall=1 from=$&sense to=$idle
meas tran low min v(qb) from=$&sense to=$idle
let right = (fall gt sense)*(low gt $half)
unlet input_mv
let input_mv = input*1000
echo input_mv = $&input_mv

* cell currents at the end of the tail
let parts = vector(4)*0 - 1
let count = 0
foreach pin vddh vnw sll slr
  unlet current part_na
  meas tran current find i(vsense_$pin) at=$finish
  let parts[count] = abs(current)
  let part_na = parts[count]*1e9
  if parts[count] < 0
    echo static_\{$pin\}_na = failed
  else
    echo static_\{$pin\}_na = $&part_na
  end
  let count = count + 1
end

* sum of the magnitudes
let static_na = (parts[0] + parts[1] + parts[2] + parts[3])*1e9
if vecmin(parts) < 0
  echo static_na = failed
else
  if right = 0
    echo the read of row 0 did not drop q alone, so the cell is not idle after a completed read
    echo static_na = failed
  else
    echo static_na = $&static_na
  end
end
.endc"}
