v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down bench of els_sa: the bank's vddh gated off by its header, bitlines precharged, enables at rest} -1000 -1100 0 0 0.7 0.7 {}
T {the subcircuits and out_load come with the sign-off includes; vdd and vddl with the corner} -1000 -1040 0 0 0.3 0.3 {}
T {bench parameters} -1000 -980 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 -920 0 0 {name=parameters only_toplevel=false place=header value="* The hold takes long steps once the latch has settled, and the trapezoidal rule rings on the
* sense sources' currents with such steps, so the bench integrates with Gear.
.option method=gear
.param others=63"}
T {supplies: VDDH always on, VDDL, the column's cells and the header's gate} -1000 -560 0 0 0.4 0.4 {}
C {vsource.sym} -900 -430 0 0 {name=von value=\{vdd\}}
C {lab_pin.sym} -900 -460 1 0 {name=lvon lab=vdd_on}
C {gnd.sym} -900 -400 0 0 {name=gvon lab=0}
C {vsource.sym} -720 -430 0 0 {name=vl value=\{vddl\}}
C {lab_pin.sym} -720 -460 1 0 {name=lvl lab=vddl}
C {gnd.sym} -720 -400 0 0 {name=gvl lab=0}
C {vsource.sym} -540 -430 0 0 {name=vcell value=\{vdd\}}
C {lab_pin.sym} -540 -460 1 0 {name=lvcell lab=vcell}
C {gnd.sym} -540 -400 0 0 {name=gvcell lab=0}
C {vsource.sym} -360 -430 0 0 {name=vgate value=\{vdd\}}
C {lab_pin.sym} -360 -460 1 0 {name=lvgate lab=header_gate}
C {gnd.sym} -360 -400 0 0 {name=gvgate lab=0}
T {bank rail: the header held off, and 63 more cells drawing what this one draws} -1000 -780 0 0 0.3 0.3 {}
C {rail_header.sym} -660 -680 0 0 {name=xheader}
C {lab_pin.sym} -700 -680 0 0 {name=lheader_gate lab=header_gate}
C {lab_pin.sym} -640 -720 1 0 {name=lheader_supply lab=vdd_on}
C {lab_pin.sym} -640 -640 3 0 {name=lheader_rail lab=vddh}
C {cccs.sym} -400 -680 0 0 {name=fothers vnam=vsense_vddh value=\{others\}}
C {lab_pin.sym} -400 -710 1 0 {name=lothers_rail lab=vddh}
C {gnd.sym} -400 -650 0 0 {name=gothers lab=0}
T {sense sources: the cell's own vddh, vnw and bitline currents} 0 -560 0 0 0.3 0.3 {}
C {vsource.sym} 40 -430 0 0 {name=vsense_vddh value=0}
C {lab_pin.sym} 40 -460 1 0 {name=lsense_vddh_rail lab=vddh}
C {lab_pin.sym} 40 -400 3 0 {name=lsense_vddh_cell lab=dut_vddh}
C {vsource.sym} 200 -430 0 0 {name=vsense_vnw value=0}
C {lab_pin.sym} 200 -460 1 0 {name=lsense_vnw_supply lab=vdd_on}
C {lab_pin.sym} 200 -400 3 0 {name=lsense_vnw_cell lab=dut_vnw}
C {vsource.sym} 360 -430 0 0 {name=vsense_sll value=0}
C {lab_pin.sym} 360 -460 1 0 {name=lsense_sll_line lab=bl}
C {lab_pin.sym} 360 -400 3 0 {name=lsense_sll_cell lab=sll}
C {vsource.sym} 520 -430 0 0 {name=vsense_slr value=0}
C {lab_pin.sym} 520 -460 1 0 {name=lsense_slr_line lab=blb}
C {lab_pin.sym} 520 -400 3 0 {name=lsense_slr_cell lab=slr}
T {hold and measurements} 600 -780 0 0 0.3 0.3 {}
C {code.sym} 600 -720 0 0 {name=control only_toplevel=false value=".control
* The floating latch nodes settle on leakage currents of picoamperes within 0.1 s at every corner,
* so a 1 s hold leaves a factor of 10.
set finish = 1
let value = $finish/200
set longest_step = $&value
tran 1n $finish 0 $longest_step

* final measurements
* A failed measure leaves the old vector in place, so each one is cleared first, and a part that
* cannot be measured keeps its marker, which voids the sum.

* cell currents at the end of the hold
let parts = vector(3)*0 - 1
let count = 0
foreach pin vnw sll slr
  unlet current part_na
  meas tran current find i(vsense_$pin) at=$finish
  let parts[count] = abs(current)
  let part_na = parts[count]*1e9
  if parts[count] < 0
    echo pdown_\{$pin\}_na = failed
  else
    echo pdown_\{$pin\}_na = $&part_na
  end
  let count = count + 1
end

* sum of the magnitudes
let pdown_na = (parts[0] + parts[1] + parts[2])*1e9
if vecmin(parts) < 0
  echo pdown_na = failed
else
  echo pdown_na = $&pdown_na
end

* level of the gated rail
unlet rail
let measured = 0
meas tran rail find v(vddh) at=$finish
let measured = 1 + 0*rail
if measured = 0
  echo pdown_vddh_v = failed
else
  echo pdown_vddh_v = $&rail
end
.endc"}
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
C {lab_pin.sym} -340 -100 1 0 {name=lcol_vnw lab=vdd_on}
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
C {lab_pin.sym} -320 300 1 0 {name=lbank_vddh lab=vdd_on}
C {lab_pin.sym} -280 300 1 0 {name=lbank_vbl lab=vddl}
C {gnd.sym} -300 500 0 0 {name=gbank lab=0}
C {wl_buffer.sym} -800 300 0 0 {name=xwl0}
C {lab_pin.sym} -860 300 0 0 {name=lwl0_in lab=in_wl0}
C {lab_pin.sym} -740 300 0 1 {name=lwl0 lab=wl0}
C {lab_pin.sym} -800 260 1 0 {name=lwl0_vddh lab=vdd_on}
C {gnd.sym} -800 340 0 0 {name=gwl0 lab=0}
C {wl_buffer.sym} -800 460 0 0 {name=xwl1}
C {lab_pin.sym} -860 460 0 0 {name=lwl1_in lab=in_wl1}
C {lab_pin.sym} -740 460 0 1 {name=lwl1 lab=wl1}
C {lab_pin.sym} -800 420 1 0 {name=lwl1_vddh lab=vdd_on}
C {gnd.sym} -800 500 0 0 {name=gwl1 lab=0}
C {pch_buffer.sym} -800 620 0 0 {name=xpch}
C {lab_pin.sym} -860 620 0 0 {name=lpch_in lab=in_pchb}
C {lab_pin.sym} -740 620 0 1 {name=lpch lab=pchb}
C {lab_pin.sym} -800 580 1 0 {name=lpch_vddh lab=vdd_on}
C {gnd.sym} -800 660 0 0 {name=gpch lab=0}
T {driver inputs at their power-down levels} -1000 760 0 0 0.3 0.3 {}
C {vsource.sym} -900 880 0 0 {name=vin_sae value=0}
C {lab_pin.sym} -900 850 1 0 {name=lin_sae_src lab=in_sae}
C {gnd.sym} -900 910 0 0 {name=gin_sae_src lab=0}
C {vsource.sym} -700 880 0 0 {name=vin_saeb value=\{vdd\}}
C {lab_pin.sym} -700 850 1 0 {name=lin_saeb_src lab=in_saeb}
C {gnd.sym} -700 910 0 0 {name=gin_saeb_src lab=0}
C {vsource.sym} -500 880 0 0 {name=vin_acc value=0}
C {lab_pin.sym} -500 850 1 0 {name=lin_acc_src lab=in_acc}
C {gnd.sym} -500 910 0 0 {name=gin_acc_src lab=0}
C {vsource.sym} -300 880 0 0 {name=vin_accb value=\{vdd\}}
C {lab_pin.sym} -300 850 1 0 {name=lin_accb_src lab=in_accb}
C {gnd.sym} -300 910 0 0 {name=gin_accb_src lab=0}
C {vsource.sym} -100 880 0 0 {name=vin_preb value=\{vdd\}}
C {lab_pin.sym} -100 850 1 0 {name=lin_preb_src lab=in_preb}
C {gnd.sym} -100 910 0 0 {name=gin_preb_src lab=0}
C {vsource.sym} -900 1040 0 0 {name=vin_oeb value=\{vdd\}}
C {lab_pin.sym} -900 1010 1 0 {name=lin_oeb_src lab=in_oeb}
C {gnd.sym} -900 1070 0 0 {name=gin_oeb_src lab=0}
C {vsource.sym} -700 1040 0 0 {name=vin_wl0 value=0}
C {lab_pin.sym} -700 1010 1 0 {name=lin_wl0_src lab=in_wl0}
C {gnd.sym} -700 1070 0 0 {name=gin_wl0_src lab=0}
C {vsource.sym} -500 1040 0 0 {name=vin_wl1 value=0}
C {lab_pin.sym} -500 1010 1 0 {name=lin_wl1_src lab=in_wl1}
C {gnd.sym} -500 1070 0 0 {name=gin_wl1_src lab=0}
C {vsource.sym} -300 1040 0 0 {name=vin_pchb value=0}
C {lab_pin.sym} -300 1010 1 0 {name=lin_pchb_src lab=in_pchb}
C {gnd.sym} -300 1070 0 0 {name=gin_pchb_src lab=0}
T {starting state: stored data as in the static bench, latch nodes at VDDL as in idle, split by 100 mV} -1000 1240 0 0 0.3 0.3 {}
C {code_shown.sym} -1000 1300 0 0 {name=initial_state only_toplevel=false value="* A symmetric start would hold the latch on its metastable point, which mismatch and noise leave in
* silicon, so the nodes start 100 mV apart and the latch takes a side.
.ic v(xdut.outl)=\{vddl+0.05\} v(xdut.outr)=\{vddl-0.05\}
.ic v(xcol.q0)=0 v(xcol.q1)=\{vdd\} v(xcol.q2)=0 v(xcol.q3)=0 v(xcol.q4)=0 v(xcol.q5)=0 v(xcol.q6)=0 v(xcol.q7)=0 v(xcol.q8)=0 v(xcol.q9)=0 v(xcol.q10)=0 v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0 v(xcol.q15)=0
.ic v(xcol.qb0)=\{vdd\} v(xcol.qb1)=0 v(xcol.qb2)=\{vdd\} v(xcol.qb3)=\{vdd\} v(xcol.qb4)=\{vdd\} v(xcol.qb5)=\{vdd\} v(xcol.qb6)=\{vdd\} v(xcol.qb7)=\{vdd\} v(xcol.qb8)=\{vdd\} v(xcol.qb9)=\{vdd\} v(xcol.qb10)=\{vdd\} v(xcol.qb11)=\{vdd\} v(xcol.qb12)=\{vdd\} v(xcol.qb13)=\{vdd\} v(xcol.qb14)=\{vdd\} v(xcol.qb15)=\{vdd\}"}
