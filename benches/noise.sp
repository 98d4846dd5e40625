* Output noise at 20 mA
.param iload=0.02 esr=0.01 vrange=1.8
.include $ROOT/circuits/ldo_top.sp
.include $ROOT/benches/lib/board.sp

Vsup vsup 0 dc {vdd} ac 1
Vbias bias_supply 0 3.0
Ibias bias_supply ibias 5u
Iload vout 0 {iload}
Xinputs vlogic vref vtarget clk sel t0 t1 t2 t3 t4 0 quiet_inputs vrange={vrange} code=16
Xboard vsup vout 0 vlogic vref ibias vtarget sel t0 t1 t2 t3 t4 clk cmp_out board esr={esr}

* start near regulation
.include $ROOT/benches/lib/near_regulation.sp
.include $ROOT/benches/lib/regulated_op.sp

.control
* Silence the reference's and the bias current's source resistances, because they stand for
* the integrator's sources, whose own noise is not modelled either.
alter @r.xboard.rref[noisy] = 0
alter @r.xboard.rbias_source[noisy] = 0

* density from 10 Hz to 10 MHz
noise v(vout) Vsup dec 20 10 10meg
setplot previous
let positive = mean(onoise_spectrum gt 0)
if positive lt 1
  echo "noise: output noise density not above zero at every frequency"
  quit 1
end
wrdata noise.txt onoise_spectrum
let density_100_nv = onoise_spectrum[20] * 1e9
let density_1k_nv = onoise_spectrum[40] * 1e9
let density_10k_nv = onoise_spectrum[60] * 1e9
let density_100k_nv = onoise_spectrum[80] * 1e9
let density_1m_nv = onoise_spectrum[100] * 1e9
print density_100_nv density_1k_nv density_10k_nv density_100k_nv density_1m_nv

* integrated from 10 Hz to 100 kHz
noise v(vout) Vsup dec 20 10 100k
let noise_10_100k_uv = onoise_total * 1e6
print noise_10_100k_uv
.endc
.end
