* STEP GUARD
* The end of af_mode's delay is a self-timed event: a 1.5 to 2 ns step across it found no
* convergent time step in the whole macro. Btrack loads nothing; its charge swings while
* the delay node crosses the inverter's threshold, while the inverter's output and the
* gates behind it (DN, D, PGS, PGW) switch and while the detector's comparator nodes and
* outputs pass mid-swing (a few nanoseconds each as VPP ramps), so the step is cut there.
Btrack track 0 V = tanh((v(xdut.xmode.rc) - 0.45*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.xmode.so) - 0.1*v(vmid))/(0.05*v(vmid) + 0.01))
+ + tanh((v(xdut.xmode.so) - 0.9*v(vmid))/(0.05*v(vmid) + 0.01))
+ + tanh((v(xdut.xdet.r1) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.xdet.r2) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.rl) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.plv) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.xmode.so) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.xmode.dn) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.xmode.d) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.pgs) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
+ + tanh((v(xdut.pgw) - 0.5*v(vmid))/(0.1*v(vmid) + 0.01))
Ctrack track 0 1p

* a 100 MHz sine into 1 pF, loading nothing, holds the step near 0.3 ns through the
* power-up: at sf_cold a 2 ns step stopped the run as VMID passed the thresholds (9 ns)
Bramp ramp 0 V = sin(6.2832e8*time)*(time < 60n)
Cramp ramp 0 1p
