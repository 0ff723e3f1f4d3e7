# ---------------------------------------------------------------------------
# limits.toml : rows for the datasheet tests
# ---------------------------------------------------------------------------

kind = "models"

[[corner]]
name    = "tt_1v80_27"
process = "tt"
vdd     = 1.8
temp    = 27

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name   = "gain"
figure = "ac.gain_10k"
min    = 36
max    = 44
at     = { rsensor = [10e3, 40e3] }
unit   = "dB"
about  = "Gain at 10 kHz"

[[spec]]
name    = "input_noise_stretch"
figure  = "noise.vn_20k"   # stretch goal
max     = 12
unit    = "nV/rtHz"
stretch = true

[[spec]]
name    = "power"
figure  = "channel.power"
max     = 120
corners = ["tt_1v80_27"]
reason  = "the specification gives power at the typical corner alone"
unit    = "uW"

[[spec]]
name      = "comparator_offset"
figure    = "comparator.trip_mv"
max       = 2.5
samples   = 10
statistic = "sigma"
unit      = "mV"

[[spec]]
name    = "calibration_mismatch"
figure  = "calibration.vsensor"
min     = 200
max     = 265
samples = 10
unit    = "mV"

[[spec]]
name   = "model_gain"
figure = "model.gain_error"
max    = 0.5
unit   = "dB"
