kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[bench]]
name = "stack"
deck = "benches/stack.sp"

[[spec]]
name = "stack_balance"
figure = "stack.spread_pct"
max = 15
unit = "%"
cell = "pa_stack"
about = "stack balance, extracted"
