.subckt coil coilp coiln ct
* each half 0.625 nH, coupled at 0.6, so 2.0 nH between the ends
l1 coilp midp 0.625n
l2 midn coiln 0.625n
k1 l1 l2 0.6
* q of 11 at 2.8 GHz, 3.2 ohm in series
r1 midp ct 1.6
r2 ct midn 1.6
* winding capacitance to the centre tap
c1 coilp ct 20f
c2 coiln ct 20f
.ends coil
