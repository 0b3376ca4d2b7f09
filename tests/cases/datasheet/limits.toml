# datasheet test rows
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 3.5
unit = "GHz"
about = "Output range, lowest band's lowest frequency (transistors, DCO bench)"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 2
max = 5
unit = "MHz"
about = "Loop bandwidth, every N (model)"

[[spec]]
name = "phase_spacing"
figure = "phases.spacing_error_ps"
max = 3
unit = "ps"
corners = ["slow"]
reason = "held at the slow corner"
about = "Adjacent spacing error of the eight phases at 4 GHz"

[[spec]]
name = "model_agreement"
figure = "step.step_error_pct"
max = 20
unit = "%"
about = "Model against transistors on a 20 ps reference step"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
corners = ["tt"]
reason = "typical corner alone"
about = "Transistor loop holds lock, typical corner"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "an event simulation"
about = "Failed checks of the logic bench"

[[spec]]
name = "logic_route"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "counted once"
about = "Violations left after detailed routing of the logic"

[[spec]]
name = "rss_spur_reduction"
figure = "model.rss_gain_db"
min = 10
unit = "dB"
stretch = true
about = "Spur with RSS off less the spur with RSS on (model)"
