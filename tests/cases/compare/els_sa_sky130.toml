# signoff/els_sa_sky130.toml as it was for the sign-off run in tests/fixtures/compare
include = "signoff/els_sa_sky130.limits.toml"

[[cell]]
name = "els_sa"
layout = "build/sky130/els_sa.gds"
schematic = "build/sky130/els_sa.spice"
ports = "sll slr sae saeb acc accb preb oeb q qb vddh vnw vss"
parasitics = "rc"

[[cell]]
name = "column16"
layout = ""
schematic = "build/sky130/column16.spice"

[spice]
include = ["build/sky130/bank.spice"]

[[bench]]
name = "latency"
deck = "build/benches/latency.spice"

[[bench]]
name = "offset"
deck = "build/benches/offset.spice"

[[bench]]
name = "static"
deck = "build/benches/static.spice"

[[bench]]
name = "wake"
deck = "build/benches/wake.spice"

[[bench]]
name = "powerdown"
deck = "build/benches/powerdown.spice"

[[fault]]
name = "long_foot"
patch = "tests/faults/long_foot.patch"
build = "make netlist layout"
fails = "spec:latency"

[[fault]]
name = "half_mnl"
patch = "tests/faults/half_mnl.patch"
build = "make netlist layout"
fails = "spec:offset_3sigma"

[[fault]]
name = "head_short"
patch = "tests/faults/head_short.patch"
build = "make netlist layout"
fails = "spec:static_current"

[[fault]]
name = "no_mdnl"
patch = "tests/faults/no_mdnl.patch"
build = "make netlist layout"
fails = "spec:wake"

[[fault]]
name = "no_mdnr"
patch = "tests/faults/no_mdnr.patch"
build = "make netlist layout"
fails = "spec:wake"
