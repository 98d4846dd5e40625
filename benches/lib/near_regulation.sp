* Start near regulation

* From zero the operating point can end silently in a transient solution with the output at a rail.
* VFB and VCL are set too, since the slow corner failed without them. VCL is set to its clamp level and
* the select rail left free, because set to VIN - 0.1 V they kept typical's operating point from
* converging.
.nodeset v(vout)={vrange} v(xboard.xdut.e)={vdd-1.6} v(xboard.xdut.xcore.g)={vdd-0.85}
.nodeset v(xboard.xdut.vfb)=0.6 v(xboard.xdut.vcl)={min(vdd-0.05, 2.73)}

* the limiter integrator at rest, so a transient operating point does not start it in limit
.nodeset v(xboard.xdut.xcore.tsw)=0
