* Rosen piezoelectric transformer, two-mode Butterworth-Van Dyke network
* Values from Camarda, Tartagni and Romani, "A -8 mV/+15 mV Double Polarity
* Piezoelectric Transformer-Based Step-up Oscillator for Energy Harvesting
* Applications", Table I.

.subckt pt_rosen pri sec com
.param n1=55.6 n2=58.3
cin  pri com 136.65n
cout sec com 17.35p

* mode 1, lambda/2
* The output half of a Rosen bar is strained with opposite sign in its lambda/2
* and lambda modes, so mode 1 drives the secondary with reversed polarity.
l1      pri m1a 635u
r1      m1a m1b 0.21
c1      m1b m1c 14.7n
vsense1 m1c m1d 0
e1      m1d com sec com {-1/n1}
f1      com sec vsense1 {-1/n1}

* mode 2, lambda
l2      pri m2a 220.8u
r2      m2a m2b 1.14
c2      m2b m2c 11.2n
vsense2 m2c m2d 0
e2      m2d com sec com {1/n2}
f2      com sec vsense2 {1/n2}
.ends
