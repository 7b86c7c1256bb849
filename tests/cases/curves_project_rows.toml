include = "signoff/dualband_lna.limits.toml"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"
minutes = 2

[[spec]]
name = "lg_s21_2g45"
about = "S21 at 2.45 GHz in low gain"
figure = "sparam.s21_2g45_db_lg"
min = -10
max = 0
unit = "dB"

[[spec]]
name = "lg_s21_5g25"
about = "S21 at 5.25 GHz in low gain"
figure = "sparam.s21_5g25_db_lg"
min = -11
max = -1
unit = "dB"

[[spec]]
name = "lg_step_2g45"
about = "Gain step at 2.45 GHz"
figure = "sparam.lg_step_2g45_db"
min = 12
unit = "dB"

[[spec]]
name = "lg_s11_low_band"
about = "Worst S11 from 2.40 to 2.4835 GHz in low gain"
figure = "sparam.s11_low_band_db_lg"
max = -7
unit = "dB"

[[spec]]
name = "lg_s11_high_band"
about = "Worst S11 from 5.15 to 5.35 GHz in low gain"
figure = "sparam.s11_high_band_db_lg"
max = -6
unit = "dB"
