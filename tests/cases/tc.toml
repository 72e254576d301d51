# Box-TC cases with answers worked by hand, sweep -40 C to 125 C in 5 C steps.
# linear: I = 10 uA * (1 + slope * (T - 27))
# parabola: I = 10 uA * (1 - curvature * (T - 42.5)^2), peak between grid points

[[case]]
name     = "linear_100ppm"
shape    = "linear"
slope    = 100e-6
expected = 99.845

[[case]]
name     = "linear_200ppm"
shape    = "linear"
slope    = 200e-6
expected = 199.38

[[case]]
name     = "linear_falling_100ppm"
shape    = "linear"
slope    = -100e-6
expected = 100.16

[[case]]
name      = "parabola_1ppm"
shape     = "parabola"
curvature = 1e-6
expected  = 41.312

[[case]]
name     = "flat"
shape    = "linear"
slope    = 0.0
expected = 0.0
