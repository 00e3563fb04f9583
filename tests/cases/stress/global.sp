* a .global net keeps its own name inside a subcircuit
.global vg
.subckt cell a
xm1 a vg q 0 sg13_hv_nmos w=1u l=0.45u
.ends
x1 top cell
.end
