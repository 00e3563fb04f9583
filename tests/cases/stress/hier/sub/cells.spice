* inner: the hv nmos's gate is the internal net n (x2.x1.n at the top)
.SUBCKT inner A B W PARAMS: L=0.45u
XM1 A N B W SG13_HV_NMOS W=1u
+ L={L} ; continuation and a trailing comment
R1 N B 1k $ another comment
.ENDS inner
* outer: port p goes to the top net top_p, its own net mid is x2.mid
.subckt outer p q w
x1 p mid w inner l=0.5u
xm2 mid q q w sg13_hv_pmos w=1u l=0.45u
xdummy mid q pad_cap
.ends
