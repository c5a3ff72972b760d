* kk_monitor: placeholder until the monitor is drawn up

.subckt kk_monitor store en vss nbias
rplace en vss 1g
.ends
