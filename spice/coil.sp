* lumped coil, loss as series resistance at the carrier
.subckt coil a b l=1.6n q=12 f0=1.88e9
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
.ends coil
