* lumped coil, series l and r with quality factor q at 2.45 GHz
.subckt coil a b params: l=1n q=8
lseries a loss {l}
rseries loss b {2*3.141592653589793*2.45e9*l/q}
.ends
