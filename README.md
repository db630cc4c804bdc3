# Pukra

Pukra sizes the read path of a dual-rail SRAM. The bitlines precharge from the low rail (VDDL) to save energy, while the sense amplifier, its enables and its output stage run from the high rail (VDDH). The cell that Pukra sizes is `els_sa`, a level-shifting voltage-latch sense amplifier of the DSTA-VLSA type: a cross-coupled latch with head and foot switches, transmission-gate access to the bitlines on enables of their own, two PMOS that preset the latch nodes to VDDH before every develop phase, and a dynamic output buffer that only ever makes a falling output edge. We prove the tool by designing that one cell on SKY130 and on SG13G2 from one topology, through layout, extraction and sign-off.

| Kit | NMOS | PMOS | VDDH | VDDL |
|---|---|---|---|---|
| sky130 | sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8 | 1.8 V | 1.2 V |
| ihp-sg13g2 | sg13_lv_nmos | sg13_lv_pmos | 1.2 V | 0.8 V |

## Commands

```
make run     # builds netlists, layout and benches for SKY130 and runs the sign-off
make test    # runs the Python tests, then builds everything and runs the sign-off
```

Both set themselves up: the first call makes a virtual environment in `.venv` with the `pukra` package and pytest. `KIT=sky130` is the default and the only kit built so far.

The sign-off is the command `signoff`, installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints after every run.

## Tools

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction, benches over corners and mismatch, the specification table |
| ngspice | every simulation |
| Magic | the SKY130 layout generator, and extraction inside signoff |
| Netgen | LVS inside signoff |
| KLayout | the kit DRC decks inside signoff, and the SG13G2 layout later |
| xschem | symbols and the testbench drawings, netlisted into the decks that signoff runs |
| Python 3.11 | the `pukra` package (standard library only; pytest for the tests) |

The kits are read from `$PDK_ROOT` (`/opt/pdk` on our machines).

## Layout of the repository

| Path | Contents |
|---|---|
| `pukra/` | kit table, topology, sizes reader, netlist writer (`python -m pukra netlist sky130`) and the wiring report of an extracted cell (`python -m pukra wiring NETLIST`) |
| `design/sky130/` | sizes of `els_sa`, of the `column16` bitline load, of the bench drivers and of the bank's vddh header |
| `layout/sky130/els_sa.tcl` | Magic generator of the cell, reading the sizes |
| `xschem/` | symbols and the latency, offset, static, wake and power-down testbenches |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | design notes (`els_sa.rst`) and the design review table (`design_review.rst`) |
| `tests/` | pytest tests; inputs we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
