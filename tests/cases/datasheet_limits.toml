# Corner table and rows for tests/test_plot_datasheet.py. The temperatures are none of the project's, so a test
# that finds them has read this file rather than a copy of the project's table.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 31

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -35

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 101

[[spec]]
name = "read_access"
figure = "read.t_access_ns"
max = 4.0
unit = "ns"
about = "read-wordline rise to sense output"

[[spec]]
name = "hold_snm_deep"
figure = "hold.snm_deep_mv"
min = 60
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_cold"]
at = { vdd = 1.08, temp = [-40, 85] }
about = "deep-sleep hold static noise margin, mean minus three sigma"

[[spec]]
name = "sleep_current"
figure = "leak.i_bit_pa"
max = 300
unit = "pA"
corners = ["ff_hot"]
reason = "the fast corner only"
about = "deep-sleep current per bit"
