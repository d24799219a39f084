kind = "models"

[[spec]]
name = "output_fast_mismatch"
figure = "regulation.fast_error_pct"
max = 4
samples = 30

[[spec]]
name = "function"
figure = "wake.error_pct"
max = 4
