v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset bench of els_sa: the released bitline split bisected to the trip point, one mismatch sample a run} -1000 -1100 0 0 0.7 0.7 {}
T {the subcircuits, out_load and oe_delay come with the sign-off includes; vdd and vddl with the corner} -1000 -1040 0 0 0.3 0.3 {}
T {bench parameters; the control block sets the driver delays and the bitline levels} -1000 -980 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 -920 0 0 {name=parameters only_toplevel=false place=header value=".param tr=20p edge=\{tr/2\} t0=0.8n tpre=0.25n gap=50p window=0.7n lead=30p overlap=30p
.param ta=0.14n decide=0.4n span=0.15
.param s0=\{t0+ta+lead\}
.param rise_acc=50p fall_acc=50p rise_accb=50p fall_accb=50p rise_preb=50p fall_preb=50p
.param rise_sae=50p fall_saeb=50p fall_oeb=50p
.model release_switch sw vt=0.5 vh=0 ron=10 roff=1e12"}
T {timing, read by the control block} 600 -980 0 0 0.3 0.3 {}
C {vsource.sym} 620 -860 0 0 {name=vtiming_stop value=\{s0+decide\}}
C {lab_pin.sym} 620 -890 1 0 {name=ltiming_stop lab=timing_stop}
C {gnd.sym} 620 -830 0 0 {name=gtiming_stop lab=0}
C {vsource.sym} 780 -860 0 0 {name=vtiming_span value=\{span\}}
C {lab_pin.sym} 780 -890 1 0 {name=ltiming_span lab=timing_span}
C {gnd.sym} 780 -830 0 0 {name=gtiming_span lab=0}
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
C {lab_pin.sym} -520 0 0 0 {name=lcol_wl lab=16*(0)}
T {every wordline held off} -700 20 0 0 0.25 0.25 {}
C {lab_pin.sym} -280 -20 0 1 {name=lcol_bl lab=sll}
C {lab_pin.sym} -280 20 0 1 {name=lcol_blb lab=slr}
C {lab_pin.sym} -420 -100 1 0 {name=lcol_vcell lab=vcell}
C {lab_pin.sym} -380 -100 1 0 {name=lcol_vddl lab=vddl}
C {lab_pin.sym} -340 -100 1 0 {name=lcol_vnw lab=vnw}
C {lab_pin.sym} -420 100 3 0 {name=lcol_pchb lab=vdrv}
T {column precharge held off; the bench switches set the bitlines} -560 130 0 0 0.25 0.25 {}
C {gnd.sym} -380 100 0 0 {name=gcol lab=0}
T {bitline levels, released as the access gates open} -1000 -300 0 0 0.4 0.4 {}
C {vsource.sym} -900 -170 0 0 {name=vforce_l value=\{vddl\}}
C {lab_pin.sym} -900 -200 1 0 {name=lforce_l lab=force_l}
C {gnd.sym} -900 -140 0 0 {name=gforce_l lab=0}
C {vsource.sym} -720 -170 0 0 {name=vforce_r value=\{vddl\}}
C {lab_pin.sym} -720 -200 1 0 {name=lforce_r lab=force_r}
C {gnd.sym} -720 -140 0 0 {name=gforce_r lab=0}
C {vsource.sym} -540 -170 0 0 {name=vrelease value="pwl(0 1 \{t0-edge\} 1 \{t0+edge\} 0)"}
C {lab_pin.sym} -540 -200 1 0 {name=lrelease lab=release}
C {gnd.sym} -540 -140 0 0 {name=grelease lab=0}
C {switch_ngspice.sym} -900 -60 0 0 {name=sforce_l model=release_switch}
C {lab_pin.sym} -900 -90 1 0 {name=lsforce_l_p lab=force_l}
C {lab_pin.sym} -900 -30 3 0 {name=lsforce_l_m lab=sll}
C {lab_pin.sym} -940 -60 0 0 {name=lsforce_l_cp lab=release}
C {gnd.sym} -940 -40 0 0 {name=gsforce_l lab=0}
C {switch_ngspice.sym} -720 -60 0 0 {name=sforce_r model=release_switch}
C {lab_pin.sym} -720 -90 1 0 {name=lsforce_r_p lab=force_r}
C {lab_pin.sym} -720 -30 3 0 {name=lsforce_r_m lab=slr}
C {lab_pin.sym} -760 -60 0 0 {name=lsforce_r_cp lab=release}
C {gnd.sym} -760 -40 0 0 {name=gsforce_r lab=0}
T {bank driver} -1000 200 0 0 0.4 0.4 {}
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
T {driver inputs: each edge is placed so that it reaches its pin at VDDH/2 at the planned time} -1000 760 0 0 0.3 0.3 {}
C {vsource.sym} -900 880 0 0 {name=vin_sae value="pwl(0 0 \{s0-rise_sae-edge\} 0 \{s0-rise_sae+edge\} \{vdd\})"}
C {lab_pin.sym} -900 850 1 0 {name=lin_sae_src lab=in_sae}
C {gnd.sym} -900 910 0 0 {name=gin_sae_src lab=0}
C {vsource.sym} -700 880 0 0 {name=vin_saeb value="pwl(0 \{vdd\} \{s0-fall_saeb-edge\} \{vdd\} \{s0-fall_saeb+edge\} 0)"}
C {lab_pin.sym} -700 850 1 0 {name=lin_saeb_src lab=in_saeb}
C {gnd.sym} -700 910 0 0 {name=gin_saeb_src lab=0}
C {vsource.sym} -500 880 0 0 {name=vin_acc value="pwl(0 \{vdd\} \{tpre-fall_acc-edge\} \{vdd\} \{tpre-fall_acc+edge\} 0 \{t0-rise_acc-edge\} 0 \{t0-rise_acc+edge\} \{vdd\} \{t0+ta-fall_acc-edge\} \{vdd\} \{t0+ta-fall_acc+edge\} 0)"}
C {lab_pin.sym} -500 850 1 0 {name=lin_acc_src lab=in_acc}
C {gnd.sym} -500 910 0 0 {name=gin_acc_src lab=0}
C {vsource.sym} -300 880 0 0 {name=vin_accb value="pwl(0 0 \{tpre-rise_accb-edge\} 0 \{tpre-rise_accb+edge\} \{vdd\} \{t0-fall_accb-edge\} \{vdd\} \{t0-fall_accb+edge\} 0 \{t0+ta-rise_accb-edge\} 0 \{t0+ta-rise_accb+edge\} \{vdd\})"}
C {lab_pin.sym} -300 850 1 0 {name=lin_accb_src lab=in_accb}
C {gnd.sym} -300 910 0 0 {name=gin_accb_src lab=0}
C {vsource.sym} -100 880 0 0 {name=vin_preb value="pwl(0 \{vdd\} \{tpre+gap-fall_preb-edge\} \{vdd\} \{tpre+gap-fall_preb+edge\} 0 \{t0+overlap-rise_preb-edge\} 0 \{t0+overlap-rise_preb+edge\} \{vdd\})"}
C {lab_pin.sym} -100 850 1 0 {name=lin_preb_src lab=in_preb}
C {gnd.sym} -100 910 0 0 {name=gin_preb_src lab=0}
C {vsource.sym} -900 1040 0 0 {name=vin_oeb value="pwl(0 \{vdd\} \{s0+oe_delay-fall_oeb-edge\} \{vdd\} \{s0+oe_delay-fall_oeb+edge\} 0)"}
C {lab_pin.sym} -900 1010 1 0 {name=lin_oeb_src lab=in_oeb}
C {gnd.sym} -900 1070 0 0 {name=gin_oeb_src lab=0}
T {stored data: alternate rows store 0 and 1} -1000 1240 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 1300 0 0 {name=initial_state only_toplevel=false value=".ic v(xcol.q0)=0 v(xcol.q1)=\{vdd\} v(xcol.q2)=0 v(xcol.q3)=\{vdd\} v(xcol.q4)=0 v(xcol.q5)=\{vdd\} v(xcol.q6)=0 v(xcol.q7)=\{vdd\} v(xcol.q8)=0 v(xcol.q9)=\{vdd\} v(xcol.q10)=0 v(xcol.q11)=\{vdd\} v(xcol.q12)=0 v(xcol.q13)=\{vdd\} v(xcol.q14)=0 v(xcol.q15)=\{vdd\}
.ic v(xcol.qb0)=\{vdd\} v(xcol.qb1)=0 v(xcol.qb2)=\{vdd\} v(xcol.qb3)=0 v(xcol.qb4)=\{vdd\} v(xcol.qb5)=0 v(xcol.qb6)=\{vdd\} v(xcol.qb7)=0 v(xcol.qb8)=\{vdd\} v(xcol.qb9)=0 v(xcol.qb10)=\{vdd\} v(xcol.qb11)=0 v(xcol.qb12)=\{vdd\} v(xcol.qb13)=0 v(xcol.qb14)=\{vdd\} v(xcol.qb15)=0"}
T {bisection and measurements} 600 -780 0 0 0.3 0.3 {}
C {code.sym} 600 -720 0 0 {name=control only_toplevel=false value=".control
* The split runs from sll up to slr, as in reads 0 and 2 of the latency bench, so a positive
* split drops outl.

* Every value that must outlive a transient run is the first element of a vector in the const
* plot, because each run makes a new current plot; a vector of one element cannot be indexed.
setplot const
let rail = vector(2)
let base = vector(2)
let span = vector(2)
let verdict_at = vector(2)
let low = vector(2)
let high = vector(2)
let low_read = vector(2)
let high_read = vector(2)
let low_settled = vector(2)
let high_settled = vector(2)
let resolved = vector(2)
let common = vector(2)
let split = vector(2)
let step = vector(2)
let released = vector(12)
let settled = vector(12)
setplot

op
let rail[0] = v(vddh)
let base[0] = v(vddl)
let span[0] = v(timing_span)
let verdict_at[0] = v(timing_stop) - 1p
let value = v(timing_stop)
set stop = $&value
let value = rail[0]/2
set half = $&value

* driver delays from input to pin at VDDH/2, from a first run with no split
let value = base[0]
alter vforce_l dc = $&value
alter vforce_r dc = $&value
tran 5p $stop
foreach line acc accb preb sae
  meas tran input_rise when v(in_$line)=$half rise=1
  meas tran pin_rise when v($line)=$half rise=1
  let delay = pin_rise - input_rise
  alterparam rise_$line = $&delay
end
foreach line acc accb preb saeb oeb
  meas tran input_fall when v(in_$line)=$half fall=1
  meas tran pin_fall when v($line)=$half fall=1
  let delay = pin_fall - input_fall
  alterparam fall_$line = $&delay
end
reset

* Bisection of the released split; the last step reads an end of the range that no step has read.
* Each step goes by the sign of the latch split at the verdict time. Near the trip point the latch
* is still regenerating there, so only the steps far from it are expected to have reached a rail.
let low[0] = -span[0]
let high[0] = span[0]
while step[0] < 12
  let split[0] = (low[0] + high[0])/2
  if step[0] = 11
    if low_read[0] = 0
      let split[0] = low[0]
    else
      if high_read[0] = 0
        let split[0] = high[0]
      else
        break
      end
    end
  end
  let value = base[0] - split[0]/2
  alter vforce_l dc = $&value
  let value = base[0] + split[0]/2
  alter vforce_r dc = $&value
  tran 5p $stop

  unlet sense line_settled latch_common verdict
  let line_split = v(slr) - v(sll)
  let latch_split = v(xdut.outr) - v(xdut.outl)
  let latch_level = (v(xdut.outr) + v(xdut.outl))/2
  let value = verdict_at[0]
  meas tran sense when v(sae)=$half rise=1
  meas tran line_settled find line_split at=sense
  meas tran latch_common find latch_level at=sense
  meas tran verdict find latch_split at=$&value
  let index = step[0]
  let released[index] = split[0]
  let settled[index] = line_settled
  let common[0] = latch_common
  if abs(verdict) > resolved[0]
    let resolved[0] = abs(verdict)
  end
  if verdict > 0
    let high[0] = split[0]
    let high_read[0] = 1
    let high_settled[0] = line_settled
  else
    let low[0] = split[0]
    let low_read[0] = 1
    let low_settled[0] = line_settled
  end
  let split_mv = split[0]*1000
  let settled_mv = line_settled*1000
  echo search: step $&index released $&split_mv mV settled $&settled_mv mV latch $&verdict V
  let step[0] = step[0] + 1
end

* settled split at the trip point, and the share of the released split that the latch sees
let count = step[0]
let mean_released = 0
let mean_settled = 0
let index = 0
while index < count
  let mean_released = mean_released + released[index]/count
  let mean_settled = mean_settled + settled[index]/count
  let index = index + 1
end
let covariance = 0
let variance = 0
let index = 0
while index < count
  let covariance = covariance + (released[index] - mean_released)*(settled[index] - mean_settled)
  let variance = variance + (released[index] - mean_released)^2
  let index = index + 1
end
let sharing_ratio = covariance/variance
let offset_mv = (low_settled[0] + high_settled[0])/2*1000
let common_v = common[0]
let bracketed = low_read[0]*high_read[0]
if high[0] <= low[0]
  let bracketed = 0
end
if resolved[0] < rail[0]/2
  echo the latch reached no rail at the verdict time in any step
  let bracketed = 0
end
if bracketed
  echo offset_mv = $&offset_mv
else
  echo the search did not bracket the trip point
  echo offset_mv = failed
end
echo common_v = $&common_v
echo sharing_ratio = $&sharing_ratio
.endc"}
