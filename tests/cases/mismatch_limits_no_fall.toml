kind = "models"
kit = "sky130"

[[spec]]
name = "monitor_trip"
figure = "monitor_trip.trip_rise_v"
min = 0.8
max = 1.0
