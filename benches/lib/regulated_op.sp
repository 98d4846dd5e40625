* Operating point at regulation, shared by the small-signal benches that start near regulation

* Include after near_regulation.sp and before the bench's own .control section, which then runs on
* this operating point. A second operating point sits 3% high, where the output sink trips, so the
* check is 2%. On the extracted core, Newton's first try at slow and 3.0 V fell back to a transient
* operating point with VOUT at 0.55 V (psr) or VSEL short of VCL (vfb_coupling), and gmin stepping
* then found regulation.
.control

* check the first try
* A failed op leaves no VOUT, so the flag starts at 0 and a check that cannot run stays a miss.
op
let regulated = 0
let regulated = abs(v(vout) / v(vtarget) - 1) lt 0.02
if regulated eq 0
  echo "operating point missed, retrying from gmin stepping"
  option noopiter
  op
  let regulated = 0
  let regulated = abs(v(vout) / v(vtarget) - 1) lt 0.02
end
if regulated eq 0
  echo "output not regulated at the operating point"
  quit 1
end
.endc
