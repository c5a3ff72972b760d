* Board around Komkick: PT, storage capacitor with its leakage, enable load

.subckt board pri sec store en vss
xpt pri sec vss pt_rosen
cstore store vss 10n
rstore store vss 20meg
cen en vss 1p
.ends
