# Settling cases. Each output is a piecewise-linear current in uA against time
# in us, sampled every 0.1 us; the final (DC) value is 10 uA and the band is 5%.
# start is the ramp end (10 us) or the release of a zero-state start (0 us).

[[case]]
name     = "settles_before_ramp_end"
start    = 10.0
points   = [[0, 0], [7, 10], [60, 10]]
expected = 0.0

[[case]]
name     = "excursion_at_25us"
start    = 10.0
points   = [[0, 0], [7, 10], [24.5, 10], [24.75, 11], [25, 10.5], [25.25, 10], [60, 10]]
expected = 15.0

[[case]]
name     = "undershoot_at_25us"
start    = 10.0
points   = [[0, 0], [7, 10], [24.5, 10], [24.75, 9], [25, 9.5], [25.25, 10], [60, 10]]
expected = 15.0

[[case]]
name     = "slow_rise_from_zero_state"
start    = 0.0
points   = [[0, 0], [18, 9.5], [30, 10], [50, 10]]
expected = 18.0

[[case]]
name     = "held_at_53_percent"
start    = 10.0
points   = [[0, 0], [12, 5.3], [60, 5.3]]
expected = 50.0

[[case]]
name     = "ends_3_percent_high"
start    = 10.0
points   = [[0, 0], [12, 10.3], [60, 10.3]]
expected = 50.0

[[case]]
name     = "last_sample_outside"
start    = 10.0
points   = [[0, 0], [12, 10], [59.9, 10], [60, 10.6]]
expected = 50.0
