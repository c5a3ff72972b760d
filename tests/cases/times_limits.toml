kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[spec]]
name = "trip"
figure = "monitor_trip.trip_rise_v"
samples = 30

[[spec]]
name = "charge"
figure = "charge_p150.store_peak_v"
