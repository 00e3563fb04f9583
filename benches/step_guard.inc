* POWER-UP STEP CAP
* A 100 MHz sine into 1 pF, loading nothing, holds the step near 0.3 ns through the
* 50 ns power-up: at sf_cold a 2 ns step stopped the run as VMID passed the thresholds.
Bramp ramp 0 V = sin(6.2832e8*time)*(time < 60n)
Cramp ramp 0 1p
