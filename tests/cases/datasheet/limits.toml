# datasheet case: the locked part, two corners and a few rows
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = {vddd = 1.08}

[[spec]]
name = "carry_dnl"
figure = "carrydnl.dnl_lsb"
min = -0.5
max = 0.5
unit = "LSB"
about = "carry DNL"
samples = 1

[[spec]]
name = "inl"
figure = "inl.inl_p99_lsb"
max = 1.0
unit = "LSB"
about = "worst INL, 99th percentile"

[[spec]]
name = "step_settle"
figure = "step.settle_us"
max = 2.0
unit = "us"
about = "step settling"

[[spec]]
name = "phase_margin"
figure = "pm.pm_deg"
min = 50
unit = "deg"
about = "buffer phase margin"

[[spec]]
name = "transfer_error"
figure = "transfer.err_lsb"
min = -5
max = 5
unit = "LSB"
about = "transfer error"
corners = ["typ"]

[[spec]]
name = "function"
figure = "function.err_lsb"
min = -5
max = 5
unit = "LSB"
about = "error after one edge"

[[spec]]
name = "powerup_state"
figure = "powerup.up_err_lsb"
min = -1
max = 1
unit = "LSB"
about = "state after power-up"

[[spec]]
name = "noise_integrated"
figure = "noise.vn_int_uv"
max = 30
unit = "uV"
about = "integrated noise"
stretch = true
