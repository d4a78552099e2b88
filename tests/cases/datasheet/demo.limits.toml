# Limits of a made-up amplifier for the datasheet table tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_middle"
figure = "sparam.gain_a_db"
min = 9
unit = "dB"
about = "gain, worst corner in the middle of the file"

[[spec]]
name = "gain_last"
figure = "sparam.gain_b_db"
min = 9
unit = "dB"
about = "gain, worst corner last"

[[spec]]
name = "match_first"
figure = "sparam.match_a_db"
max = -7
unit = "dB"
about = "match, worst corner first after tt"

[[spec]]
name = "match_last"
figure = "sparam.match_b_db"
max = -7
unit = "dB"
about = "match, worst corner last"

[[spec]]
name = "window"
figure = "sparam.window_db"
min = 3
max = 6
unit = "dB"
about = "gain window"

[[spec]]
name = "headroom"
figure = "headroom.vce_v"
max = 1.5
unit = "V"
about = "largest Vce"

[[spec]]
name = "logic_supply"
figure = "function.gain_db"
min = 9
at = {vddl = [1.08, 1.32]}
unit = "dB"
about = "gain at both ends of VDDL"

[[spec]]
name = "cell_k"
figure = "cell.k_min"
min = 1
about = "cell stability factor K"

[[spec]]
name = "model_error"
figure = "model.err_db"
max = 0.7
unit = "dB"
about = "model against transistors | absolute error"
