# Four output currents in uA and their deviations from the mean in %.

[[case]]
name     = "one_high_one_low"
currents = [10.0, 10.1, 9.9, 10.0]
expected = [0.0, 1.0, -1.0, 0.0]

[[case]]
name     = "reversed"
currents = [10.0, 9.9, 10.1, 10.0]
expected = [0.0, -1.0, 1.0, 0.0]

[[case]]
name     = "unequal"
currents = [9.0, 10.0, 11.0, 12.0]
expected = [-14.285714, -4.761905, 4.761905, 14.285714]
