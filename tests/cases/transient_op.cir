diode behind 1 kohm from 50 V, whose newton iteration stops at two steps
* with newton, gmin and source stepping off, ngspice takes the end of a 10 us transient as its operating point
v1 a 0 50
r1 a b 1k
c1 b 0 1n
d1 b 0 dmod
.model dmod d is=1e-14
.options itl1=2

.control
optran 0 0 0 100n 10u 0
op
print v(b)
.endc

.end
