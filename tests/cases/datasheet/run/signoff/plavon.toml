# a small run's configuration, in the form of the project's own
include = "signoff/plavon.limits.toml"

[[bench]]
name = "model"
command = "python3 -m plavon.model_bench"

[[spec]]
name = "model_frequency"
figure = "model.freq_khz"
min = 21.2992
max = 44.2368
unit = "kHz"
corners = ["tt"]
