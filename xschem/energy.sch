v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {energy bench of els_sa: read 1 of the latency sequence over one whole cycle, with the cell's own supplies and a sense source on every pin} -1000 -1100 0 0 0.7 0.7 {}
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
T {supplies: the cell's vddh and vnw each on a source of their own} -1000 -560 0 0 0.4 0.4 {}
C {vsource.sym} -900 -430 0 0 {name=vdut_vddh value=\{vdd\}}
C {lab_pin.sym} -900 -460 1 0 {name=lvdut_vddh lab=dut_vddh}
C {gnd.sym} -900 -400 0 0 {name=gvdut_vddh lab=0}
C {vsource.sym} -720 -430 0 0 {name=vdut_vnw value=\{vdd\}}
C {lab_pin.sym} -720 -460 1 0 {name=lvdut_vnw lab=dut_vnw}
C {gnd.sym} -720 -400 0 0 {name=gvdut_vnw lab=0}
C {vsource.sym} -540 -430 0 0 {name=vnw value=\{vdd\}}
C {lab_pin.sym} -540 -460 1 0 {name=lvnw lab=vnw}
C {gnd.sym} -540 -400 0 0 {name=gvnw lab=0}
C {vsource.sym} -360 -430 0 0 {name=vl value=\{vddl\}}
C {lab_pin.sym} -360 -460 1 0 {name=lvl lab=vddl}
C {gnd.sym} -360 -400 0 0 {name=gvl lab=0}
C {vsource.sym} -180 -430 0 0 {name=vdrv value=\{vdd\}}
C {lab_pin.sym} -180 -460 1 0 {name=lvdrv lab=vdrv}
C {gnd.sym} -180 -400 0 0 {name=gvdrv lab=0}
C {vsource.sym} 0 -430 0 0 {name=vcell value=\{vdd\}}
C {lab_pin.sym} 0 -460 1 0 {name=lvcell lab=vcell}
C {gnd.sym} 0 -400 0 0 {name=gvcell lab=0}
T {sense sources: the current from the bank driver into each enable pin, and from the column into sll and slr} 200 -560 0 0 0.3 0.3 {}
C {vsource.sym} 240 -430 0 0 {name=vsense_sae value=0}
C {lab_pin.sym} 240 -460 1 0 {name=lsense_sae_outer lab=drv_sae}
C {lab_pin.sym} 240 -400 3 0 {name=lsense_sae_cell lab=sae}
C {vsource.sym} 400 -430 0 0 {name=vsense_saeb value=0}
C {lab_pin.sym} 400 -460 1 0 {name=lsense_saeb_outer lab=drv_saeb}
C {lab_pin.sym} 400 -400 3 0 {name=lsense_saeb_cell lab=saeb}
C {vsource.sym} 560 -430 0 0 {name=vsense_acc value=0}
C {lab_pin.sym} 560 -460 1 0 {name=lsense_acc_outer lab=drv_acc}
C {lab_pin.sym} 560 -400 3 0 {name=lsense_acc_cell lab=acc}
C {vsource.sym} 720 -430 0 0 {name=vsense_accb value=0}
C {lab_pin.sym} 720 -460 1 0 {name=lsense_accb_outer lab=drv_accb}
C {lab_pin.sym} 720 -400 3 0 {name=lsense_accb_cell lab=accb}
C {vsource.sym} 880 -430 0 0 {name=vsense_preb value=0}
C {lab_pin.sym} 880 -460 1 0 {name=lsense_preb_outer lab=drv_preb}
C {lab_pin.sym} 880 -400 3 0 {name=lsense_preb_cell lab=preb}
C {vsource.sym} 1040 -430 0 0 {name=vsense_oeb value=0}
C {lab_pin.sym} 1040 -460 1 0 {name=lsense_oeb_outer lab=drv_oeb}
C {lab_pin.sym} 1040 -400 3 0 {name=lsense_oeb_cell lab=oeb}
C {vsource.sym} 1200 -430 0 0 {name=vsense_sll value=0}
C {lab_pin.sym} 1200 -460 1 0 {name=lsense_sll_outer lab=bl}
C {lab_pin.sym} 1200 -400 3 0 {name=lsense_sll_cell lab=sll}
C {vsource.sym} 1360 -430 0 0 {name=vsense_slr value=0}
C {lab_pin.sym} 1360 -460 1 0 {name=lsense_slr_outer lab=blb}
C {lab_pin.sym} 1360 -400 3 0 {name=lsense_slr_cell lab=slr}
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
C {lab_pin.sym} -160 350 0 1 {name=lbank_sae lab=drv_sae}
C {lab_pin.sym} -440 370 0 0 {name=lbank_in_saeb lab=in_saeb}
C {lab_pin.sym} -160 370 0 1 {name=lbank_saeb lab=drv_saeb}
C {lab_pin.sym} -440 390 0 0 {name=lbank_in_acc lab=in_acc}
C {lab_pin.sym} -160 390 0 1 {name=lbank_acc lab=drv_acc}
C {lab_pin.sym} -440 410 0 0 {name=lbank_in_accb lab=in_accb}
C {lab_pin.sym} -160 410 0 1 {name=lbank_accb lab=drv_accb}
C {lab_pin.sym} -440 430 0 0 {name=lbank_in_preb lab=in_preb}
C {lab_pin.sym} -160 430 0 1 {name=lbank_preb lab=drv_preb}
C {lab_pin.sym} -440 450 0 0 {name=lbank_in_oeb lab=in_oeb}
C {lab_pin.sym} -160 450 0 1 {name=lbank_oeb lab=drv_oeb}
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
T {read sequence and measurements} 600 -780 0 0 0.3 0.3 {}
C {code.sym} 600 -720 0 0 {name=control only_toplevel=false value=".control
* read 0 pulls bl down and drops q; read 1, the measured read, pulls blb down and drops qb
setplot const
let starts = vector(3)
let tw = vector(2)
let roots = vector(2)*0 - 1
let lags = vector(2)*0 - 1
setplot

* timing from the bench parameters
op
let cycle = v(timing_cycle)
set cycle = $&cycle
foreach k 0 1 2
  let starts[$k] = v(timing_t0) + $k*$cycle
end
let value = starts[2] + 0.1n
set tstop = $&value

* The sampling run gives read 0 a 65 ps pulse and read 1 a 115 ps pulse, near the 100 mV pulses of the
* fastest and the slowest corner, holds the access gates open for 350 ps after each pulse, and stops once
* read 1 has sensed.
let tw[0] = 65p
let tw[1] = 115p
foreach k 0 1
  let value = tw[$k]
  alterparam tw$k = $&value
  let value = tw[$k] + 0.35n
  alterparam ta$k = $&value
end
let value = starts[1] + tw[1] + 0.6n
set first_stop = $&value
reset
tran 2p $first_stop
meas tran vrail find v(dut_vddh) at=0.05n
let vhalf = vrail/2
set half = $&vhalf

* driver delays from input to pin at VDDH/2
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

* the wordline's rise delay, from read 1's pulse, the wider
meas tran input_rise when v(in_wl1)=$half rise=1
meas tran pin_rise when v(wl1)=$half rise=1
let delay = pin_rise - input_rise
alterparam rise_wl = $&delay

* Each sample gives its settled split at sae and the lag from the end of its pulse to the latch split
* reaching 95% of the bitline split just before the access gates close.
foreach k 0 1
  let start = starts[$k]
  let early = start - 0.1n
  let direction = 1 - 2*$k
  let split = direction*(v(slr)-v(sll))
  let latch = direction*(v(xdut.outr)-v(xdut.outl))
  let n = $k + 1
  let m = $k + 2
  unlet sense settled shut plateau tracked
  meas tran sense when v(sae)=$half rise=$&n
  meas tran settled find split at=$&sense
  let roots[$k] = sqrt(settled*(settled gt 0))
  let width_ps = tw[$k]*1e12
  let split_mv = settled*1000
  echo search: read $k wordline $&width_ps ps split $&split_mv mV
  meas tran shut when v(acc)=$half fall=$&m
  let before = shut - 20p
  meas tran plateau find split at=$&before
  if plateau > 0.02
    let level = 0.95*plateau
    meas tran tracked when latch=$&level rise=1 from=$&early
    let lags[$k] = tracked - start - tw[$k]
  end
end

* The measured pulse is interpolated in the square root of the settled split, which grows about linearly
* with the width of a short pulse, and extrapolated where both samples lie on one side of 100 mV. The
* wordline driver barely reaches the rail near these widths, so the split lands between about 80 and
* 160 mV. Samples that give no pulse leave the sampling run in place, and it ends before the window, so
* every figure fails.
let want = sqrt(0.1)
let lag = vecmax(lags)
let usable = (roots[0] ge 0)*(roots[1] gt roots[0])*(lag gt 0)
if usable
  let width = tw[0] + (want - roots[0])*(tw[1] - tw[0])/(roots[1] - roots[0])
  let width_ps = width*1e12
  echo search: measured wordline $&width_ps ps
  foreach k 0 1
    alterparam tw$k = $&width
    let value = width + lag
    alterparam ta$k = $&value
  end
  reset
  tran 2p $tstop
else
  echo search: the samples give no wordline pulse for a 100 mV split
end

* final measurements
* A failed measure leaves the old vector in place, so each one is cleared first, and a charge that
* cannot be measured keeps its marker, which voids its part and the sum.
unlet vrail vline vhalf open_read open_next sense input fall low
let rails = vector(2)*0 - 1
meas tran vrail find v(dut_vddh) at=0.05n
meas tran vline find v(vddl) at=0.05n
let rails[0] = vrail
let rails[1] = vline
let vhalf = vrail/2
set half = $&vhalf

* the window, one cycle from 0.1 ns before read 1's access gates open to 0.1 ns before read 2's
let window = vector(2)*0 - 1
meas tran open_read when v(acc)=$half rise=2
meas tran open_next when v(acc)=$half rise=3
let window[0] = open_read - 0.1n
let window[1] = open_next - 0.1n
let start = window[0]
let finish = window[1]
let valid = (vecmin(rails) gt 0)*(start gt 0)*(finish gt start)

* read 1 must drop qb alone
let right = 0
let split = v(sll) - v(slr)
meas tran sense when v(sae)=$half rise=2
meas tran input find split at=$&sense
meas tran fall when v(qb)=$half fall=1 from=$&sense to=$&finish
meas tran low min v(q) from=$&sense to=$&finish
let right = (fall gt sense)*(fall lt finish)*(low gt vhalf)
let input_mv = input*1000
echo input_mv = $&input_mv

* charges over the window: net from the cell's own supplies, the positive part of each enable pin's
* current, and net from each bitline
let charges = vector(10)*0 - 1e30
if valid
  unlet drawn charge
  let drawn = -i(vdut_vddh)
  meas tran charge integ drawn from=$&start to=$&finish
  let charges[0] = charge
  unlet drawn charge
  let drawn = -i(vdut_vnw)
  meas tran charge integ drawn from=$&start to=$&finish
  let charges[1] = charge
  let count = 2
  foreach line sae saeb acc accb preb oeb
    unlet drawn charge
    let drawn = i(vsense_$line)
    let drawn = (drawn + abs(drawn))/2
    meas tran charge integ drawn from=$&start to=$&finish
    let charges[count] = charge
    let count = count + 1
  end
  foreach line sll slr
    unlet drawn charge
    let drawn = i(vsense_$line)
    meas tran charge integ drawn from=$&start to=$&finish
    let charges[count] = charge
    let count = count + 1
  end
end

* each pin's charge in fC
let count = 2
foreach line sae saeb acc accb preb oeb sll slr
  let value = charges[count]*1e15
  if charges[count] < -1e20
    echo q_\{$line\}_fc = failed
  else
    echo q_\{$line\}_fc = $&value
  end
  let count = count + 1
end

* parts and sum in fJ
let parts = vector(4)*0 - 1e30
let parts[0] = vrail*charges[0]*1e15
let parts[1] = vrail*charges[1]*1e15
let enables = charges[2] + charges[3] + charges[4] + charges[5] + charges[6] + charges[7]
let parts[2] = vrail*enables*1e15
let returned = (charges[8] + abs(charges[8]) + charges[9] + abs(charges[9]))/2
let parts[3] = vline*returned*1e15
let lost = vector(4)
let lost[0] = charges[0] lt -1e20
let lost[1] = charges[1] lt -1e20
let lost[2] = vecmin(charges[2,7]) lt -1e20
let lost[3] = vecmin(charges[8,9]) lt -1e20
let count = 0
foreach part vddh vnw enable vddl
  let value = parts[count]
  if lost[count]
    echo \{$part\}_fj = failed
  else
    echo \{$part\}_fj = $&value
  end
  let count = count + 1
end
let energy_fj = parts[0] + parts[1] + parts[2] + parts[3]
if vecmax(lost) > 0 or valid = 0
  echo energy_fj = failed
else
  if right = 0
    echo read 1 did not drop qb alone
    echo energy_fj = failed
  else
    echo energy_fj = $&energy_fj
  end
end
.endc"}
