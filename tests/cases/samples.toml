# Sample statistics with answers worked by hand.
# Percentiles interpolate linearly at rank (n - 1) * fraction of the sorted values.

[[tc]]
name     = "ten_rising"
values   = [50, 60, 70, 80, 90, 100, 110, 120, 130, 140]
mean     = 95.0
median   = 95.0
p90      = 131.0
worst    = 140.0
within   = 80.0

[[tc]]
name     = "ten_shuffled"
values   = [130, 50, 120, 140, 60, 110, 70, 100, 80, 90]
mean     = 95.0
median   = 95.0
p90      = 131.0
worst    = 140.0
within   = 80.0

[[tc]]
name     = "three_odd"
values   = [121, 40, 60]
mean     = 73.666667
median   = 60.0
p90      = 108.8
worst    = 121.0
within   = 66.666667

[[current]]
name     = "four_around_ten"
values   = [9.0, 10.0, 11.0, 10.0]
mean     = 10.0
sigma    = 0.81649658
percent  = 8.1649658

[[current]]
name     = "five_around_twenty"
values   = [21.0, 19.0, 20.0, 22.0, 18.0]
mean     = 20.0
sigma    = 1.5811388
percent  = 7.9056942

# Per-sample post logs of the tc bench, four outputs each. The worst output is
# placed first in one sample and last in the other.
[[folder]]
name     = "worst_first_and_last"
samples  = [[150.5, 60.0, 70.0, 80.0], [55.0, 65.0, 75.0, 99.5]]
worst    = [150.5, 99.5]
