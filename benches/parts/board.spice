* Board around Komkick: PT, storage capacitor with its leakage, enable load, pads

.include benches/parts/pads.spice

.subckt board vin pri sec store en vss
xpt pri sec vss pt_rosen
cstore store vss 10n
rstore store vss 20meg
cen en vss 1p
xpad vin pri sec store en vss pads
.ends
