* LEVELS AGAINST THE TABLE
* ts holds the sample times; e_wl5, e_wl10, e_bl5, e_bl3, e_sl5, e_sl3, e_giso5, e_giso10 and
* e_pw5 hold 1 where the node must sit near the upper rail named, 0 near the lower, 2 where no
* level is asked: WL (VPP or not), BL (VPP or not, and never while VPP is within 1 V of VMID),
* SL (above VMID - 0.6 V or under 0.3 V), GISO and PWISO (VMID or not)
.control
* start the count from the table's shape: a missing line leaves errors unset, so no
* figure is printed, and a line of the wrong length adds 1000
let nt = length(ts)
let errors = 1000*((length(e_wl5) ne nt) + (length(e_wl10) ne nt) + (length(e_bl5) ne nt) + (length(e_bl3) ne nt) + (length(e_sl5) ne nt) + (length(e_sl3) ne nt) + (length(e_giso5) ne nt) + (length(e_giso10) ne nt) + (length(e_pw5) ne nt))
let k = 0
while k lt nt
  let tk = ts[k]
  meas tran vp find v(vpp) at=$&tk
  meas tran vm find v(vmid) at=$&tk
  meas tran w5 find v(xr5.wl) at=$&tk
  meas tran w10 find v(xr10.wl) at=$&tk
  meas tran b5 find v(bl5) at=$&tk
  meas tran b3 find v(bl3) at=$&tk
  meas tran s5 find v(sl5) at=$&tk
  meas tran s3 find v(sl3) at=$&tk
  meas tran g5 find v(xr5.giso) at=$&tk
  meas tran g10 find v(xr10.giso) at=$&tk
  meas tran p5 find v(xr5.pwiso) at=$&tk
  let w = ((w5 gt vp - 0.3) ne e_wl5[k]) * (e_wl5[k] lt 2) + ((w10 gt vp - 0.3) ne e_wl10[k]) * (e_wl10[k] lt 2)
  let w = w + (((b5 gt vp - 0.3) & (vp gt vm + 1)) ne e_bl5[k]) + (((b3 gt vp - 0.3) & (vp gt vm + 1)) ne e_bl3[k])
  let w = w + ((s5 gt vm - 0.6) ne e_sl5[k]) + ((s3 gt vm - 0.6) ne e_sl3[k])
  let w = w + ((g5 gt vm - 0.3) ne e_giso5[k]) + ((g10 gt vm - 0.3) ne e_giso10[k])
  let w = w + ((p5 gt vm - 0.3) ne e_pw5[k])
  if w gt 0
    echo wrong level at $&tk s
  end
  let errors = errors + w
  let k = k + 1
end
print errors
.endc
