kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "dc_gain"
figure = "gm_gain.dc_gain_db"
min = 40
unit = "dB"

[[spec]]
name = "dc_gain_mismatch"
figure = "gm_gain.dc_gain_db"
min = 40
unit = "dB"
samples = 10

[[spec]]
name = "dc_gain_untrimmed"
figure = "gm_gain.dc_gain_untrimmed_db"
unit = "dB"
stretch = true

[[spec]]
name = "function"
figure = "function.passband_gain_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "function_typical"
figure = "function.selectivity_db"
min = 35
unit = "dB"
corners = ["typical"]
reason = "typical only"

[[spec]]
name = "vdd1_phase_margin"
figure = "stability.vdd1_phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "bias_startup"
figure = "startup.bias_start_ns"
max = 100
unit = "ns"
