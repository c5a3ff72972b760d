include = "tests/cases/times_limits.toml"

[[bench]]
name = "charge_p150"

[[bench]]
name = "monitor_trip"

[[bench]]
name = "pt_ring"

[[spec]]
name = "trip_nominal"
figure = "monitor_trip.trip_fall_v"

[[spec]]
name = "enable"
figure = "charge_p150.t_enable_ms"
