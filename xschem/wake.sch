v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake bench of els_sa: the bank's vddh released from ground through its header, then reads of alternating data} -1000 -1100 0 0 0.7 0.7 {}
T {the subcircuits, out_load and oe_delay come with the sign-off includes; vdd and vddl with the corner} -1000 -1040 0 0 0.3 0.3 {}
T {bench parameters} -1000 -980 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 -920 0 0 {name=parameters only_toplevel=false place=header value=".param tr=20p edge=\{tr/2\} cycle=2n release=0.2n settle=0.9n window=0.7n lead=30p overlap=30p
.param tw=0.13n ta=0.25n reads=6 order=0 others=63 header_edge=0.1n
.param t0=\{release+settle\} s0=\{t0+ta+lead\} finish=\{release+reads*cycle+0.3n\}
.csparam finish=\{finish\}
.model clamp_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
T {timing, read by the measurements} 600 -980 0 0 0.3 0.3 {}
C {vsource.sym} 620 -860 0 0 {name=vtiming_release value=\{release\}}
C {lab_pin.sym} 620 -890 1 0 {name=ltiming_release lab=timing_release}
C {gnd.sym} 620 -830 0 0 {name=gtiming_release lab=0}
C {vsource.sym} 780 -860 0 0 {name=vtiming_reads value=\{reads\}}
C {lab_pin.sym} 780 -890 1 0 {name=ltiming_reads lab=timing_reads}
C {gnd.sym} 780 -830 0 0 {name=gtiming_reads lab=0}
C {vsource.sym} 940 -860 0 0 {name=vtiming_order value=\{order\}}
C {lab_pin.sym} 940 -890 1 0 {name=ltiming_order lab=timing_order}
C {gnd.sym} 940 -830 0 0 {name=gtiming_order lab=0}
C {vsource.sym} 1100 -860 0 0 {name=vtiming_cycle value=\{cycle\}}
C {lab_pin.sym} 1100 -890 1 0 {name=ltiming_cycle lab=timing_cycle}
C {gnd.sym} 1100 -830 0 0 {name=gtiming_cycle lab=0}
T {always-on supplies} -1000 -560 0 0 0.4 0.4 {}
C {vsource.sym} -900 -430 0 0 {name=von value=\{vdd\}}
C {lab_pin.sym} -900 -460 1 0 {name=lvon lab=vdd_on}
C {gnd.sym} -900 -400 0 0 {name=gvon lab=0}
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
T {gated rail of the bank: the header, the clamp that holds it at ground until release, and 63 more cells} 0 -620 0 0 0.3 0.3 {}
C {rail_header.sym} 60 -480 0 0 {name=xheader}
C {lab_pin.sym} 20 -480 0 0 {name=lheader_gate lab=header_gate}
C {lab_pin.sym} 80 -520 1 0 {name=lheader_supply lab=vdd_on}
C {lab_pin.sym} 80 -440 3 0 {name=lheader_rail lab=vddh}
C {vsource.sym} 200 -430 0 0 {name=vheader_gate value="pwl(0 \{vdd\} \{release\} \{vdd\} \{release+header_edge\} 0)"}
C {lab_pin.sym} 200 -460 1 0 {name=lvheader_gate lab=header_gate}
C {gnd.sym} 200 -400 0 0 {name=gvheader_gate lab=0}
C {switch_ngspice.sym} 360 -430 0 0 {name=sclamp model=clamp_switch}
C {lab_pin.sym} 360 -460 1 0 {name=lsclamp_p lab=vddh}
C {gnd.sym} 360 -400 0 0 {name=gsclamp_m lab=0}
C {lab_pin.sym} 320 -430 0 0 {name=lsclamp_cp lab=clamp}
C {gnd.sym} 320 -410 0 0 {name=gsclamp_cm lab=0}
C {vsource.sym} 480 -430 0 0 {name=vclamp value="pwl(0 1 \{release-edge\} 1 \{release+edge\} 0)"}
C {lab_pin.sym} 480 -460 1 0 {name=lvclamp lab=clamp}
C {gnd.sym} 480 -400 0 0 {name=gvclamp lab=0}
C {vsource.sym} 640 -430 0 0 {name=vsense_vddh value=0}
C {lab_pin.sym} 640 -460 1 0 {name=lsense_vddh_rail lab=vddh}
C {lab_pin.sym} 640 -400 3 0 {name=lsense_vddh_cell lab=dut_vddh}
C {cccs.sym} 800 -430 0 0 {name=fothers vnam=vsense_vddh value=\{others\}}
C {lab_pin.sym} 800 -460 1 0 {name=lfothers_p lab=vddh}
C {gnd.sym} 800 -400 0 0 {name=gfothers lab=0}
T {each other cell draws from the rail what this one draws} 700 -520 0 0 0.25 0.25 {}
T {cell, column and output loads} -600 -240 0 0 0.4 0.4 {}
C {els_sa.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -180 -20 0 0 {name=ldut_sll lab=sll}
C {lab_pin.sym} -180 20 0 0 {name=ldut_slr lab=slr}
C {lab_pin.sym} 180 -20 0 1 {name=ldut_q lab=q}
C {lab_pin.sym} 180 20 0 1 {name=ldut_qb lab=qb}
C {lab_pin.sym} -20 -100 1 0 {name=ldut_vddh lab=dut_vddh}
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
T {row and bank drivers, on the always-on rail} -1000 200 0 0 0.4 0.4 {}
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
T {driver inputs: power-down levels until release, then one read a cycle, its preset starting at release} -1000 760 0 0 0.3 0.3 {}
C {vsource.sym} -900 880 0 0 {name=vin_sae value="pulse(0 \{vdd\} \{s0-edge\} \{tr\} \{tr\} \{window-tr\} \{cycle\})"}
C {lab_pin.sym} -900 850 1 0 {name=lin_sae_src lab=in_sae}
C {gnd.sym} -900 910 0 0 {name=gin_sae_src lab=0}
C {vsource.sym} -700 880 0 0 {name=vin_saeb value="pulse(\{vdd\} 0 \{s0-edge\} \{tr\} \{tr\} \{window-tr\} \{cycle\})"}
C {lab_pin.sym} -700 850 1 0 {name=lin_saeb_src lab=in_saeb}
C {gnd.sym} -700 910 0 0 {name=gin_saeb_src lab=0}
C {vsource.sym} -500 880 0 0 {name=vin_acc value="pulse(0 \{vdd\} \{t0-edge\} \{tr\} \{tr\} \{ta-tr\} \{cycle\})"}
C {lab_pin.sym} -500 850 1 0 {name=lin_acc_src lab=in_acc}
C {gnd.sym} -500 910 0 0 {name=gin_acc_src lab=0}
C {vsource.sym} -300 880 0 0 {name=vin_accb value="pulse(\{vdd\} 0 \{t0-edge\} \{tr\} \{tr\} \{ta-tr\} \{cycle\})"}
C {lab_pin.sym} -300 850 1 0 {name=lin_accb_src lab=in_accb}
C {gnd.sym} -300 910 0 0 {name=gin_accb_src lab=0}
C {vsource.sym} -100 880 0 0 {name=vin_preb value="pulse(\{vdd\} 0 \{release-edge\} \{tr\} \{tr\} \{settle+overlap-tr\} \{cycle\})"}
C {lab_pin.sym} -100 850 1 0 {name=lin_preb_src lab=in_preb}
C {gnd.sym} -100 910 0 0 {name=gin_preb_src lab=0}
C {vsource.sym} -900 1040 0 0 {name=vin_oeb value="pulse(\{vdd\} 0 \{s0+oe_delay-edge\} \{tr\} \{tr\} \{window-0.1n-oe_delay-tr\} \{cycle\})"}
C {lab_pin.sym} -900 1010 1 0 {name=lin_oeb_src lab=in_oeb}
C {gnd.sym} -900 1070 0 0 {name=gin_oeb_src lab=0}
C {vsource.sym} -700 1040 0 0 {name=vin_wl0 value="pulse(0 \{vdd\} \{t0+overlap-edge\} \{tr\} \{tr\} \{tw-tr\} \{2*cycle\})"}
C {lab_pin.sym} -700 1010 1 0 {name=lin_wl0_src lab=in_wl0}
C {gnd.sym} -700 1070 0 0 {name=gin_wl0_src lab=0}
C {vsource.sym} -500 1040 0 0 {name=vin_wl1 value="pulse(0 \{vdd\} \{t0+cycle+overlap-edge\} \{tr\} \{tr\} \{tw-tr\} \{2*cycle\})"}
C {lab_pin.sym} -500 1010 1 0 {name=lin_wl1_src lab=in_wl1}
C {gnd.sym} -500 1070 0 0 {name=gin_wl1_src lab=0}
C {vsource.sym} -300 1040 0 0 {name=vin_pch value="pulse(0 \{vdd\} \{t0-0.2n-edge\} \{tr\} \{tr\} \{ta+lead+0.3n-tr\} \{cycle\})"}
C {lab_pin.sym} -300 1010 1 0 {name=lin_pch_src lab=in_pch}
C {gnd.sym} -300 1070 0 0 {name=gin_pch_src lab=0}
T {state at time zero: row 0 stores the complement of row 1, and every node of the cell sits where the first read would go wrong} -1000 1240 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 1300 0 0 {name=initial_state only_toplevel=false value=".ic v(xcol.q0)=\{vdd*order\} v(xcol.q1)=\{vdd*(1-order)\} v(xcol.q2)=0 v(xcol.q3)=0 v(xcol.q4)=0 v(xcol.q5)=0 v(xcol.q6)=0 v(xcol.q7)=0 v(xcol.q8)=0 v(xcol.q9)=0 v(xcol.q10)=0 v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0 v(xcol.q15)=0
.ic v(xcol.qb0)=\{vdd*(1-order)\} v(xcol.qb1)=\{vdd*order\} v(xcol.qb2)=\{vdd\} v(xcol.qb3)=\{vdd\} v(xcol.qb4)=\{vdd\} v(xcol.qb5)=\{vdd\} v(xcol.qb6)=\{vdd\} v(xcol.qb7)=\{vdd\} v(xcol.qb8)=\{vdd\} v(xcol.qb9)=\{vdd\} v(xcol.qb10)=\{vdd\} v(xcol.qb11)=\{vdd\} v(xcol.qb12)=\{vdd\} v(xcol.qb13)=\{vdd\} v(xcol.qb14)=\{vdd\} v(xcol.qb15)=\{vdd\}
.ic v(xdut.outl)=\{vdd*(1-order)\} v(xdut.outr)=\{vdd*order\} v(xdut.outlb)=\{vdd\} v(xdut.outrb)=\{vdd\} v(xdut.enl)=\{vdd\} v(xdut.enr)=\{vdd\}
.ic v(xdut.head)=\{vdd\} v(xdut.foot)=0 v(q)=0 v(qb)=0"}
T {read sequence and measurements} 600 -780 0 0 0.3 0.3 {}
C {code.sym} 600 -720 0 0 {name=control only_toplevel=false value=".control
* one run for each order of data: order 0 reads row 0 first, so that its first read drops q
set runs = ( )
foreach order 0 1
  alterparam order = $order
  reset
  tran 2p $&finish
  set runs = ( $runs $curplot )
end

* final measurements
* Outputs are judged at half the always-on rail. A read is right when the output that it drops is
* high at sae and falls before oeb rises, while the other output stays high over the same span.
setplot const
let judged = vector(2)*0
setplot
foreach run $runs
  setplot $run
  let half = v(vnw)[0]/2
  set half = $&half
  let release = v(timing_release)[0]
  let reads = floor(v(timing_reads)[0] + 0.5)
  let cycle = v(timing_cycle)[0]
  let order = v(timing_order)[0]
  let window = time[length(time) - 1] - release
  set first = q
  if order > 0.5
    set first = qb
  end

  * rail at release and its rise
  let rail_release = -1e3
  meas tran rail_release find v(vddh) at=$&release
  if rail_release < -100
    echo wake_vddh_v = failed
    let judged[1] = 1
  else
    echo wake_vddh_v = $&rail_release
  end
  if rail_release > 0.1
    echo the gated rail was not at ground at release
    let judged[1] = 1
  end
  let rail_half = -1
  meas tran rail_half when v(vddh)=$half rise=1 from=$&release
  let rail_half_ns = (rail_half - release)*1e9
  if rail_half < 0
    echo rail_half_ns = failed
  else
    echo rail_half_ns = $&rail_half_ns
  end

  * lowest level of the rail over the last two reads
  let steady = release + (reads - 2)*cycle
  let rail_low = -1
  meas tran rail_low min v(vddh) from=$&steady
  let rail_drop_pct = (2*half - rail_low)/(2*half)*100
  if rail_low < 0
    echo rail_drop_pct = failed
  else
    echo rail_drop_pct = $&rail_drop_pct
  end

  * dynamic outputs when the first sae rises
  let sense = -1e3
  let outlb_sense = -1e3
  let outrb_sense = -1e3
  meas tran sense when v(sae)=$half rise=1
  meas tran outlb_sense find v(xdut.outlb) at=$&sense
  meas tran outrb_sense find v(xdut.outrb) at=$&sense
  if outlb_sense < -100
    echo wake_outlb_v = failed
  else
    echo wake_outlb_v = $&outlb_sense
  end
  if outrb_sense < -100
    echo wake_outrb_v = failed
  else
    echo wake_outrb_v = $&outrb_sense
  end

  * each read, in turn dropping q and qb, judged on levels alone so that a wrong read leaves no
  * failed measure in the log
  let right = vector(reads)*0
  let senses = vector(reads)*0
  let closes = vector(reads)*0
  let drops_q = 1 - order
  let k = 0
  while k lt reads
    set falling = qb
    set steady = q
    if drops_q > 0.5
      set falling = q
      set steady = qb
    end
    let n = k + 1
    let sense = -1e3
    let close = -1e3
    let before = -1e3
    let lowest = -1e3
    let low = -1e3
    meas tran sense when v(sae)=$half rise=$&n
    meas tran close when v(oeb)=$half rise=$&n
    if close > sense
      if sense > 0
        meas tran before find v($falling) at=$&sense
        meas tran lowest min v($falling) from=$&sense to=$&close
        meas tran low min v($steady) from=$&sense to=$&close
      end
    end
    if low < -100
      echo read $&k has no sae or oeb edge, or no output to measure
      let judged[1] = 1
    end
    let right[k] = (before gt half)*(lowest lt half)*(low gt half)
    let senses[k] = sense
    let closes[k] = close
    if right[k] > 0.5
      echo read $&k drops $falling: right
    else
      echo read $&k drops $falling: wrong
    end
    let drops_q = 1 - drops_q
    let k = k + 1
  end

  * first read that starts four right reads in a row, timed at its output edge, else the window's
  * length
  let wake = window
  let found = 0
  let first_read = 0
  let k = 0
  while k lt reads - 3
    if found < 0.5
      if right[k]*right[k + 1]*right[k + 2]*right[k + 3] > 0.5
        let found = 1
        let first_read = k
      end
    end
    let k = k + 1
  end
  if found > 0.5
    let parity = first_read + order
    set falling = q
    if parity - 2*floor(parity/2) > 0.5
      set falling = qb
    end
    let start = senses[first_read]
    let stop = closes[first_read]
    let fall = -1e3
    meas tran fall when v($falling)=$half fall=1 from=$&start to=$&stop
    let wake = fall - release
    if fall < -100
      let judged[1] = 1
    end
  else
    let wake_ns = wake*1e9
    echo no four reads in a row are right after release, so the window of $&wake_ns ns stands
  end
  let wake_ns = wake*1e9
  echo wake_first_\{$first\}_ns = $&wake_ns
  if wake_ns > judged[0]
    let judged[0] = wake_ns
  end
end

let worst = judged[0]
if judged[1] > 0.5
  echo wake_ns = failed
else
  echo wake_ns = $&worst
end
.endc"}
