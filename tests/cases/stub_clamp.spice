* kk_clamp stand-in: 100 kohm
.subckt kk_clamp store vss
rclamp store vss 100k
.ends
