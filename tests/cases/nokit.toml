kit = "nokit"
oe_delay_ps = 80
output_load_ff = 10
[devices]
