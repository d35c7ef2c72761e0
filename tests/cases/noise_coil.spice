* coil of a noise test
.subckt coil p n ct
.param lhalf=0.75n
l1 p ct {lhalf}
l2 n ct {lhalf}
.ends coil
