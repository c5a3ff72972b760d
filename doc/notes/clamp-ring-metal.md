# Clamp ring metal

The first draw of kk_clamp gave both devices the same generator parameters, with metal1 on the right side of each p+ ring (`viagr 100`). The two rings share a side, and MID crosses that side on metal1 below the devices, so MID merged with the ring's metal1 and with VSS. We saw it in the merged metal1 of build/layout/kk_clamp.gds (read with klayout.db) before LVS was run.

Only xm2 now has metal on its outer side, where VSS is labelled, and the shared side carries local interconnect alone. LVS then matched and DRC was clean (`signoff run signoff/kk_clamp.toml`).
