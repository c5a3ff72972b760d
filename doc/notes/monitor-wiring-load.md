# Monitor wiring load

The first draw of kk_monitor left every row at the left edge and took every net that joins two channels to a metal3 trunk at the right edge of the block. DRC and LVS were clean, but the extracted block moved both trips away from the schematic's. `signoff run signoff/kk_monitor.toml` gave a rising trip of 0.942, 0.952 and 0.977 V at tt, ss_cold and ff_hot, against 0.919, 0.923 and 0.964 V from `signoff sim signoff/kk_monitor.toml monitor_trip --schematic`, and the falling trip at tt fell from 0.869 to 0.836 V. The hysteresis had doubled.

Extraction found 119 fF of wiring on DETECT and 121 fF on TRIP_N, most of it in tracks of 150 um or more. The comparator and the starved inverter move those nodes with a nanoamp or so, so 100 fF delays a transition by tens of microseconds, and the slow STORE ramp of monitor_trip carries the trip that far past the threshold in each direction. We reran the tt run deck by hand with the capacitors of one net removed from the extracted netlist at a time (scratch copies, not kept):

| Capacitance removed | Rising trip | Falling trip |
|---|---|---|
| none | 0.942 V | 0.836 V |
| DETECT's | 0.923 V | 0.861 V |
| TRIP_N's | 0.933 V | 0.848 V |
| SENSE's | 0.939 V | 0.840 V |
| every capacitor | 0.919 V | 0.869 V |

The rows are now centred on one axis, and a net that only joins channels rises on a metal3 riser near the middle of its own taps. Only the ports still run to the trunks at the right. The current sink chain was reordered so that xndet_1, whose drain is DETECT, sits under the comparator pair. DETECT now carries 25 fF and TRIP_N 8 fF. Rung d of the monitor's schematic lost one device between the two draws, so the figures below compare the second draw with that later schematic:

| Monitor trip | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising, extracted | 0.918 V | 0.926 V | 0.957 V |
| Rising, schematic | 0.911 V | 0.916 V | 0.956 V |
| Falling, extracted | 0.851 V | 0.841 V | 0.911 V |
| Falling, schematic | 0.860 V | 0.854 V | 0.917 V |

The extracted block still trips 1 to 10 mV higher on the way up and 6 to 13 mV lower on the way down. The falling trip's row, at least 0.8 V over mismatch, is already open on the schematic, so this costs it margin it does not have. These runs were nominal, without mismatch.
