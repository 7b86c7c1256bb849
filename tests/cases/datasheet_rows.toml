[[spec]]
name = "gain"
about = "Gain"
figure = "sparam.gain_db"
min = 8
unit = "dB"

[[spec]]
name = "gain_mismatch"
about = "Gain"
figure = "sparam.gain_db"
min = 8
unit = "dB"
samples = 2

[[spec]]
name = "iip3"
about = "IIP3"
figure = "model.iip3_dbm"
min = -12
unit = "dBm"

[[spec]]
name = "gain_stretch"
about = "Gain, stretch"
figure = "sparam.gain_db"
min = 20
stretch = true
