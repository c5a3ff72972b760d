* kk_gatebias stand-in: G at a tenth of SEC squared, -20 mV until 6.5 ms, +12 mV to 8 ms and +30 mV after
.subckt kk_gatebias sec g vss
bg g vss v = 0.1 * v(sec,vss) * v(sec,vss) + (time > 8m ? 0.03 : (time > 6.5m ? 0.012 : -0.02))
.ends
