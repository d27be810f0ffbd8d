include = "signoff/forcml.limits.toml"

[[spec]]
name = "short_lane_errors"
figure = "lane.short_errors"
max = 0
unit = "bits"
corners = ["tt"]
reason = "the lane bench runs the short channel at typical"
about = "Transistors, typical, short channel: PRBS7 bit errors"
