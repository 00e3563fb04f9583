* resistors and sources with the node names of hier/top.sp (no kit device)
.subckt inner a b w
vn n 0 pwl(0 0 1n 4.0 2n 1.0)
r1 a b 1k
.ends
.subckt outer p q w
x1 p mid w inner
vm mid 0 0.5
.ends
vp top_p 0 1.0
vw vw 0 0.1
x2 top_p 0 vw outer
.control
tran 10p 2n
write sim.raw v(top_p) v(vw) v(x2.mid) v(x2.x1.n)
.endc
.end
