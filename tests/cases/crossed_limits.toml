# Rows for the crossed corners tests, one of each limit and corner wording

[[spec]]
name = "switch_rfeed"
figure = "switch_dc.rfeed_ohm"
min = 40
max = 85
unit = "ohm"

[[spec]]
name = "monitor_trip"
figure = "monitor_trip.trip_rise_v"
min = 0.8
max = 1.0
unit = "V"
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "enable_low_falling_temp"
figure = "monitor_trip.trip_fall_v"
min = 0.8
unit = "V"
corners = ["tt"]
at = {temp = [0, 70], vdd = 1.8}

[[spec]]
name = "charge_p100_deaths"
figure = "charge_p100.loop_deaths"
max = 0

[[spec]]
name = "rating_5v_m200"
figure = "stress_m200.v5v_peak_v"
max = 5.5
unit = "V"

# not a bench of the crossed corners, so left out
[[spec]]
name = "switch_area"
figure = "kk_switch.area_um2"
max = 2000
unit = "um2"
