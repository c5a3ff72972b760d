* EN asserted once above both 0.2 V and half of STORE

benable margin 0 v = v(en) - max(0.2, 0.5*v(store))
