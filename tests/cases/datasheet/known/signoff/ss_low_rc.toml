kind = "models"

[[bench]]
name = "function"
deck = "bench/function.sp"

[[spec]]
name = "compression_trimmed"
figure = "function.compression_db"
max = 1
