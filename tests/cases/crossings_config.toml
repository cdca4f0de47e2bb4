include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "window"
figure = "bank.track_window_us"
min = 1.0
unit = "us"
