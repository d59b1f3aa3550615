.subckt coil p n vss

* Pi model, Q = 10 at 1.6 GHz
lcoil p mid 2n
rcoil mid n 2.0
cp p vss 60f
cn n vss 60f

.ends coil
