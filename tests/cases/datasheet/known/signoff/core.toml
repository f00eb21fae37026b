kind = "analog"

[[spec]]
name = "gain"
figure = "tones.gain_db"
min = 12
