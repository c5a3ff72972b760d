* kk_gatebias stand-in: G at a tenth of SEC squared, -20 mV until 7 ms and +30 mV after
.subckt kk_gatebias sec g vss
bg g vss v = 0.1 * v(sec,vss) * v(sec,vss) + (time > 7m ? 0.03 : -0.02)
.ends
