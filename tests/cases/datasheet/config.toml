# datasheet case: the project's part
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "gate_stress"
figure = "stress.vgs_max_v"
max = 3.3
unit = "V"
about = "largest gate-source voltage"
corners = ["slow_cold"]
stretch = true

[[spec]]
name = "gate_drain_stress"
figure = "stress.vgd_max_v"
max = 3.3
unit = "V"
about = "largest gate-drain voltage"
corners = ["slow_cold"]
stretch = true

[[spec]]
name = "reset_error"
figure = "function.reset_err_lsb"
min = -5
max = 5
unit = "LSB"
about = "error after a reset"
at = {code = [0, 1023]}
