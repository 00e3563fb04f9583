* known answer: one hv nmos; the test drives d 5.0, g 2.0, s 1.5, b 1.6 V
xm1 d g s b sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.end
