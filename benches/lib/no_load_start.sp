* Start with no load

* Include after near_regulation.sp. With no load an output left high by the start comes down through
* the divider alone, about 1 mV in 200 us, and a start 0.5% high still read as regulated with the
* follower off (60.9 uA at typical), so a 1 mA bleed is ramped off and the output reaches its no-load
* level from below.
Ibleed vout 0 pwl(0 1m 100u 1m 700u 0)

* The first point holds the output and the comparator's latch (.ic without uic, freed after the first
* point), so the start no longer hangs on Newton's search: with node sets alone the ss_passives_bcs
* crossing fell to a transient solution at 1.66 V and overshot to 1.4% high. The latch is held decided,
* because at the slow_cold_high crossing its outputs otherwise stayed balanced at 1.33 V for the whole
* run and drew 144 uA from VCL. E, G, VFB and VCL are left free, because each of them held left some
* corner without a first point or with the pass device started fully on.
.ic v(vout)={vrange} v(xboard.xdut.xcompare.q)=0
