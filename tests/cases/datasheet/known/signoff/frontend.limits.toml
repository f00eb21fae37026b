kind = "models"

[[spec]]
name = "gain"
figure = "tones.gain_db"
min = 12
at = {flo = [0.7e9, 1.0e9]}

[[spec]]
name = "rejection"
figure = "tones.rejection_db"
min = 15

[[spec]]
name = "bcp"
figure = "model.bcp_dbm"
min = -8

[[spec]]
name = "offset"
figure = "tones.offset_mv"
stretch = true
