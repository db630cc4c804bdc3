* idle state of the static bench as an operating point
.include corner.spice
.include sky130/els_sa.spice
.include sky130/column16.spice
.include sky130/bank.spice

* supplies
vh vddh 0 {vdd}
vnw vnw 0 {vdd}
vl vddl 0 {vddl}
vdrv vdrv 0 {vdd}
vcell vcell 0 {vdd}

* sense sources of the cell's pins
vsense_vddh vddh dut_vddh 0
vsense_vnw vnw dut_vnw 0
vsense_sll bl sll 0
vsense_slr blb slr 0

* cell, column and output loads
xdut sll slr sae saeb acc accb preb oeb q qb dut_vddh dut_vnw 0 els_sa
cq q 0 {out_load}
cqb qb 0 {out_load}
xcol bl blb wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb vcell vddl vnw 0 column16

* drivers at rest: access gates on, preset, sense and outputs off, precharge on, wordlines low
xbank in_sae in_saeb in_acc in_accb in_preb in_oeb sae saeb acc accb preb oeb vdrv vddl 0 bank_driver
xwl0 in_wl0 wl0 vdrv 0 wl_buffer
xwl1 in_wl1 wl1 vdrv 0 wl_buffer
xpch in_pchb pchb vdrv 0 pch_buffer
vin_sae in_sae 0 0
vin_saeb in_saeb 0 {vdd}
vin_acc in_acc 0 {vdd}
vin_accb in_accb 0 0
vin_preb in_preb 0 {vdd}
vin_oeb in_oeb 0 {vdd}
vin_wl0 in_wl0 0 0
vin_wl1 in_wl1 0 0
vin_pchb in_pchb 0 0

* stored data as in the bench
.nodeset v(xcol.q0)=0 v(xcol.q1)={vdd} v(xcol.q2)=0 v(xcol.q3)=0 v(xcol.q4)=0
.nodeset v(xcol.q5)=0 v(xcol.q6)=0 v(xcol.q7)=0 v(xcol.q8)=0 v(xcol.q9)=0
.nodeset v(xcol.q10)=0 v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0
.nodeset v(xcol.q15)=0

.control
op
foreach pin vddh vnw sll slr
  let value = i(vsense_$pin)*1e9
  echo idle_{$pin}_na = $&value
end
let value = v(xcol.q0)
echo stored_row0 = $&value
let value = v(xcol.q1)
echo stored_row1 = $&value
.endc
.end
