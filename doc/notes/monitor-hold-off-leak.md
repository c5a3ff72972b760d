# Hold-off clamp held on by leakage

With the first build's kk_iref and kk_monitor, EN never rose in 2 of 100 mismatch samples at ff_hot (samples 43 and 51 of `signoff sim CONFIG monitor_trip --corner ff_hot --samples 100` on the schematic, where CONFIG was a scratch copy of the sign-off configuration pointing at the committed netlists). Sample 43, rerun from its own deck with REF_OFF and two device currents probed (a scratch copy, not kept), shows REF_OFF at 0.75 V while STORE and READY are both at 1.2 V. xpoff leaks 1.69 nA there, and the clamp xnclamp sinks 7.4 nA from EN, more than the pull-up can supply.

REF_OFF was pulled up by xpoff, an lvt PMOS of L = 1 um with its gate on READY, and pulled down only by xnoff, a quarter-branch copy of nbias of about 1 nA. Once READY reaches STORE, xpoff sits at V_GS = 0, where it leaks 0.98 nA at nominal ff_hot (REF_OFF then sits at 21 mV) and more in a fast sample. A leak of the same size as the sink leaves REF_OFF anywhere between the rails, and half a volt on a clamp of minimum length is enough to beat a pull-up of a few nanoamps.

The cause is a sink of nanoamps fighting an off device, so we removed the fight rather than resizing either side. xnoff now takes its gate from READY, like xpoff, so the pair is a plain inverter. While READY is low (the reference is not yet running) xpoff holds REF_OFF at STORE and the clamp holds EN low. Once READY is up, xnoff pulls REF_OFF to ground with its full gate drive, which is thousands of times the leak of xpoff, and REF_OFF is no longer a high-impedance node. xpoff is now L = 2 um to halve its leak. No sample of the 200 at each corner in doc/results/monitor-mismatch.md fails to raise EN.
