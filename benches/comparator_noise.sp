FENCOL comparator input-referred noise at its evaluation bias

* ---------------------------------------------------------------------------
* comparator_noise.sp  -  comparator noise estimate from .noise
* ---------------------------------------------------------------------------

* ===========================================================================
* Conditions
* ===========================================================================
.param headroom = 0.2
.param common   = {vdd - headroom}
.param period   = 10n
.param edge     = 5n
.param drop     = 0.4
.csparam edge   = {edge}
.csparam drop   = {drop}

* ngspice has no periodic noise analysis, so the clocked comparator is
* judged at a fixed bias of its integration phase. The clock is high, outp
* and outn are held at VDD and the drains of the input pair at VDD - drop/2,
* the middle of their fall before the latch nfets conduct. The drain
* currents are sensed by noiseless H sources. The noise is integrated up to
* 1/(2 T), where T is the integration time from the clock edge until the
* drains have fallen by drop, read from a transient of the free comparator.
* KLU breaks .noise, hence the sparse solver.
.options sparse

vsupply vdd   0 {vdd}
vclock  clock 0 pulse(0 {vdd} {edge} 100p 100p {period/2 - 100p} {period})
vinp    inp   0 dc {common} ac 1
vinn    inn   0 dc {common}

* free copy for the integration time
xfree inp inn clock decfree vdd 0 fencol_comparator
cfree decfree 0 2f

* clamped copy for the noise
xdut inp inn vdd dec vdd 0 fencol_comparator
cdec dec 0 2f
vouthp  xdut.outp   vdd  0
vouthn  xdut.outn   vdd  0
vheldp  heldp       0    {vdd - drop/2}
vheldn  heldn       0    {vdd - drop/2}
vdrainp heldp  xdut.drainp  0
vdrainn heldn  xdut.drainn  0
hsensep sensep 0 vdrainp 1k
hsensen sensen 0 vdrainn 1k

* ===========================================================================
* Runs
* ===========================================================================
.control
* integration time
* Each analysis opens a plot of its own, so figures are printed at once and
* the bandwidth is carried in a variable.
tran 2p 12n
let half = 0.5 * v(vdd)[0]
let level = v(vdd)[0] - drop
meas tran clock_edge when v(clock)=$&half rise=1
meas tran drain_edge when v(xfree.drainp)=$&level fall=1 td=$&edge
let integration_ps = 1e12 * (drain_edge - clock_edge)
let bandwidth = 0.5 / (drain_edge - clock_edge)
let bandwidth_ghz = 1e-9 * bandwidth
echo integration_ps = $&integration_ps
echo bandwidth_ghz = $&bandwidth_ghz
set bandwidth = $&bandwidth

* integration bias
op
let tail_v = v(xdut.tail)
let current_ua = 1e6 * i(vdrainp)
echo tail_v = $&tail_v
echo current_ua = $&current_ua

* thermal band
noise v(sensep, sensen) vinp dec 50 10e6 $bandwidth
let noise_thermal_uv = 1e6 * inoise_total
echo noise_thermal_uv = $&noise_thermal_uv

* flicker included from 1 kHz
noise v(sensep, sensen) vinp dec 20 1e3 $bandwidth
let noise_total_uv = 1e6 * inoise_total
echo noise_total_uv = $&noise_total_uv
.endc

.end
