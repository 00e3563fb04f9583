* found only through --path: a passive cell with no hv device
.subckt pad_cap a b
c1 a b 1p
.ends
