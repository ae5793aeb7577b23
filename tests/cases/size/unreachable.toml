kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.4
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.4
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.4
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.4
temp = 85
res = "low"
cap = "low"

# RESIDUE STAGE (20 MS/s clock, 15 ns amplification phase)
[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = 66
unit = "dB"
about = "Open-loop DC gain"

[[spec]]
name = "settling"
figure = "settle.error_pct"
max = 0.1
unit = "%"
about = "Settling error of a 150 mV differential input step after 15 ns"

[[spec]]
name = "noise"
figure = "noise.vin_uv"
max = 120
unit = "uV"
about = "Input-referred sampled noise, rms"

[[spec]]
name = "current"
figure = "current.idd_ua"
max = 300
unit = "uA"
about = "Supply current at 1.4 V"

[[spec]]
name = "coupling"
figure = "coupling.k"
min = 0.98
max = 1.02
about = "ALC noise-coupling coefficient, transient-measured, over corners"

[[spec]]
name = "coupling_mc"
figure = "coupling.k"
min = 0.98
max = 1.02
samples = 30
statistic = "3sigma"
about = "ALC noise-coupling coefficient, 3-sigma Monte Carlo at the typical corner"

[[spec]]
name = "area"
figure = "residue_stage.area_um2"
max = 30000
unit = "um2"
about = "Extracted area"

# STRETCH ROWS
[[spec]]
name = "comparator_noise"
figure = "comparator_noise.sigma_uv"
max = 300
unit = "uV"
stretch = true
about = "Comparator noise sigma"

[[spec]]
name = "modulator_sndr"
figure = "modulator.sndr_db"
min = 62
unit = "dB"
stretch = true
about = "Behavioural modulator SNDR at OSR 8 with extracted capacitor weights"

[[spec]]
name = "snr_per_octave"
figure = "modulator.snr_gain_db"
unit = "dB"
stretch = true
about = "SNR gain per OSR doubling, against about 7 dB measured in the reference"
