include = "signoff/forcml.limits.toml"

[[spec]]
name = "short_lane_errors"
figure = "lane_short.errors"
max = 0
unit = "bits"
corners = ["tt"]
reason = "CI runs the short channel at typical"
about = "Transistors, typical, short channel: PRBS7 bit errors"
