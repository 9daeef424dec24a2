.subckt coil p n vss

* WINDING
* The series resistance gives a Q of coil_q at 3.7 GHz. coil_q comes from the
* corner and has no default, so a deck without it stops.
l1 p mid 1.2n
r1 mid n {2*3.14159265*3.7e9*1.2e-9/coil_q}

* OXIDE
* Top metal over substrate, about 60 fF for the whole coil
c1 p vss 30f
c2 n vss 30f
.ends coil
