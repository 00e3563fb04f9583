adafuse macro: the whole macro programs 16 bits through the sequencer and reads all 128
* The sequencer af_seq (inside the bench logic macro_job, rtl/af_seq.sv and
* benches/macro_job.sv) runs in d_cosim (Icarus). After reset it programs bit
* (r, r mod 8) of each row r with program-and-verify (pulse, read back, up to four
* retries of doubling width), then reads rows 0..15 one after another. The deck
* samples DO at each read strobe and counts the bits that differ from the pattern
* (row r: only bit r mod 8 set). A row that is never read counts 8 wrong bits.
* Figures: bit_errors; fail_bits (bits the sequencer flagged FAIL); sim_us.
*
* Logic pins: 1.2 V (the corner's vdd) from dac_bridge through a kit sg13g2_buf_1
* each, 200 ps edges. DO: each loads one kit sg13g2_inv_1 input and goes back to the
* logic through adc_bridge. Clock: a 10 MHz digital oscillator inside the logic's domain.
* Program supply (bench, outside the IP): VPP and VMID follow VPP_REQ with a first
* order ramp (60 ns time constant): read level VPP = VMID = vread; program level
* VPP = vpp_prog, VMID = vmid_ratio * vpp_prog; 1 ohm source resistance.
* VRB = vrb straight from its source (with 1 ohm in series the run found no first time
* point); IREF: 10 uA into the pin.
* Build first: make rtl (build/rtl/macro_job.vvp).
* KLU: 1.7 times faster than the default solver on the whole macro (60 ns of the access deck)
.option klu
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc

* power-up: every supply ramps from 0 over 50 ns; the run starts from the operating point
* with every supply at 0 V (trivial, and it gives the XSPICE bridges and the logic a
* consistent first state: a start with uic found no convergent first time point), so
* latches take their state in the transient
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrb vrb 0 pwl(0 0 50n {vrb})
Biref 0 iref I = 10u*v(pwr)
* program supply: f = 0 (read) .. 1 (program), from the buffered VPP_REQ pin
Bfq fq0 0 V = v(vpp_req)/{vdd}
Rfq fq0 fq 1k
Cfq fq 0 60p
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* ---- clock and reset of the logic ----
* The sequencer's 10 MHz clock is a digital oscillator: it runs only inside the logic
* (it never reaches the macro, whose every pin gets real edges from a stdcell buffer),
* so its edges cost the analog solver nothing. Reset: real edge through 1 kOhm.
Vosc cntl 0 0.5
aclk cntl d_clk osc10
.model osc10 d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+                  rise_delay=100p fall_delay=100p)
Vrst rst_src 0 pwl(0 0 499.9n 0 500.1n {vdd})
Rrst rst_src rst_a 1k
abin [rst_a do7 do6 do5 do4 do3 do2 do1 do0]
+    [d_rst d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0] adc12
.model adc12 adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)

* ---- the logic: one input vector, one output vector, MSB first (see macro_job.sv) ----
ajob [d_clk d_rst d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0]
+    [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pp d_vreq d_strobe d_fin
+     d_failany d_errany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0
+     d_ec7 d_ec6 d_ec5 d_ec4 d_ec3 d_ec2 d_ec1 d_ec0] job
.model job d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_job.vvp"] delay=100p)

* ---- out of the logic: 1.2 V, 200 ps edges, then a kit buffer per macro pin ----
about [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pp d_vreq d_strobe]
+     [a3_d a2_d a1_d a0_d c2_d c1_d c0_d re_d pgm_d pp_d vreq_d strobe] dac12
abstat [d_fin d_failany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] [fin failany fc4 fc3 fc2 fc1 fc0] dac12
.model dac12 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12
+                       t_rise=200p t_fall=200p)
xba3 a3 a3_d vdd 0 sg13g2_buf_1
xba2 a2 a2_d vdd 0 sg13g2_buf_1
xba1 a1 a1_d vdd 0 sg13g2_buf_1
xba0 a0 a0_d vdd 0 sg13g2_buf_1
xbc2 c2 c2_d vdd 0 sg13g2_buf_1
xbc1 c1 c1_d vdd 0 sg13g2_buf_1
xbc0 c0 c0_d vdd 0 sg13g2_buf_1
xbre re re_d vdd 0 sg13g2_buf_1
xbpgm pgm pgm_d vdd 0 sg13g2_buf_1
xbpp pp pp_d vdd 0 sg13g2_buf_1
xbvreq vpp_req vreq_d vdd 0 sg13g2_buf_1

* ---- the macro, every bit intact at the start ----
XDUT a0 a1 a2 a3 c0 c1 c2 re pgm pp do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro

.control
save v(strobe) v(fin) v(failany) v(fc4) v(fc3) v(fc2) v(fc1) v(fc0) v(do0) v(do1) v(do2) v(do3) v(do4) v(do5) v(do6) v(do7) v(pp) v(vpp) v(pgm) v(re)
stop when v(fin) > 0.6
tran 0.1n 150u 0 50n
let vh = 0.5*v(vdd)[length(time)-1]
let bit_errors = 0
let tprev = 0
let k = 1
while k le 16
  let r = k - 1
  let rm = r
  if rm ge 8
    let rm = r - 8
  end
  let ts = 0
  meas tran ts when v(strobe)=$&vh rise=$&k
  if ts > tprev
    let tq = ts + 1n
    set bits = ( )
    foreach c 7 6 5 4 3 2 1 0
      meas tran dv find v(do$c) at=$&tq
      let want = 0
      if $c eq rm
        let want = 1
      end
      let got = 0
      if dv > vh
        let got = 1
      end
      if got ne want
        let bit_errors = bit_errors + 1
      end
      set bits = ( $bits $&got )
    end
    echo bitmap row $&r : $bits
    let tprev = ts
  else
    echo bitmap row $&r : not read
    let bit_errors = bit_errors + 8
  end
  let k = k + 1
end
let tend = time[length(time)-1]
let sim_us = tend*1e6
let fail_bits = 0
meas tran f4 find v(fc4) at=$&tend
meas tran f3 find v(fc3) at=$&tend
meas tran f2 find v(fc2) at=$&tend
meas tran f1 find v(fc1) at=$&tend
meas tran f0 find v(fc0) at=$&tend
let fail_bits = 16*(f4 > vh) + 8*(f3 > vh) + 4*(f2 > vh) + 2*(f1 > vh) + (f0 > vh)
print bit_errors
print fail_bits
print sim_us
.endc
.end
