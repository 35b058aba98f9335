FENCOL replica swing, the drawn replica pulsed once at full scale
* ---------------------------------------------------------------------------
* replica_swing.sp  -  Full-scale swing of R on the extracted replica
* ---------------------------------------------------------------------------
.include spice/fencol_inbuf.sp
.include spice/fencol_rowdrv.sp
.include spice/fencol_pulse.sp
.include spice/fencol_precharge.sp
.include spice/fencol_cdac.sp

* supply and control sources
* Controls come from sources through 1 kohm and an input buffer, 150 ps edges.
vdd vdd 0 {vdd}
vpre  pre_s  0 pwl(0 0 55n 0 55.15n {vdd})
veval eval_s 0 pwl(0 0 60n 0 60.15n {vdd} 70n {vdd} 70.15n 0)
vrf   rfsh_s 0 pwl(0 0 42n 0 42.15n {vdd} 50n {vdd} 50.15n 0)
vlow  low_s  0 0

rpre  pre_s  pre_r  1k
reval eval_s eval_r 1k
rrf   rfsh_s rfsh_r 1k
rlow  low_s  low_r  1k
xbpre  pre_r  pre_b vdd 0 fencol_inbuf
xbeval eval_r eval  vdd 0 fencol_inbuf
xbrf   rfsh_r rfsh  vdd 0 fencol_inbuf
xblow  low_r  low   vdd 0 fencol_inbuf

* pulse generator and row drivers
* Every replica row is pulsed through RWL_R. The array's wordlines are idle,
* with their inputs and the write enable low.
xpulse eval pre_b rfsh pulse ref trip vdd 0 fencol_pulse
xrow0  pulse ref low low low rwl0  rwlr0  wwl0  vdd 0 fencol_rowdrv
xrow1  pulse ref low low low rwl1  rwlr1  wwl1  vdd 0 fencol_rowdrv
xrow2  pulse ref low low low rwl2  rwlr2  wwl2  vdd 0 fencol_rowdrv
xrow3  pulse ref low low low rwl3  rwlr3  wwl3  vdd 0 fencol_rowdrv
xrow4  pulse ref low low low rwl4  rwlr4  wwl4  vdd 0 fencol_rowdrv
xrow5  pulse ref low low low rwl5  rwlr5  wwl5  vdd 0 fencol_rowdrv
xrow6  pulse ref low low low rwl6  rwlr6  wwl6  vdd 0 fencol_rowdrv
xrow7  pulse ref low low low rwl7  rwlr7  wwl7  vdd 0 fencol_rowdrv
xrow8  pulse ref low low low rwl8  rwlr8  wwl8  vdd 0 fencol_rowdrv
xrow9  pulse ref low low low rwl9  rwlr9  wwl9  vdd 0 fencol_rowdrv
xrow10 pulse ref low low low rwl10 rwlr10 wwl10 vdd 0 fencol_rowdrv
xrow11 pulse ref low low low rwl11 rwlr11 wwl11 vdd 0 fencol_rowdrv
xrow12 pulse ref low low low rwl12 rwlr12 wwl12 vdd 0 fencol_rowdrv
xrow13 pulse ref low low low rwl13 rwlr13 wwl13 vdd 0 fencol_rowdrv
xrow14 pulse ref low low low rwl14 rwlr14 wwl14 vdd 0 fencol_rowdrv
xrow15 pulse ref low low low rwl15 rwlr15 wwl15 vdd 0 fencol_rowdrv

* drawn replica
* R reaches the replica through a 0 V source that counts its read current.
xreplica rwlr0 rwlr1 rwlr2 rwlr3 rwlr4 rwlr5 rwlr6 rwlr7 rwlr8 rwlr9 rwlr10 rwlr11 rwlr12 rwlr13 rwlr14 rwlr15
+ r_port b vdd 0 fencol_replica
vqr r r_port 0

* charge counter
* The port current rings from one time point to the next under the
* trapezoidal rule, so its charge is read from the voltage of a 1 pF counter,
* which is smooth. The counter is held at zero until 58 ns, because a large
* offset would cost it its resolution.
fcount 0 qcount vqr 1
ccount qcount 0 1p
sclear qcount 0 clear 0 counter_clear
vclear clear 0 pwl(0 1 58n 1 58.15n 0)
.model counter_clear sw(vt=0.5 ron=1 roff=1e15)

* precharge and the DAC sampling R
xpre pre_b low a b r wbl wblb vdd 0 fencol_precharge
xdac vdd 0 0 0 0 0 0 0 0 0 0 0 0 a b r vdd 0 fencol_cdac

* The trip chain that ends the pulse is timed to a few ps only with a tighter
* reltol, as in bitline_step.
.options reltol=1e-4
.tran 0.2n 75n
.save v(vdd) v(r) v(b) v(pulse) v(qcount)

* swing of R after the pulse
* R is read once the DAC's plates have settled to it, as they are sampled. At
* the wordline's fall the bitline still runs about 0.14 V ahead of the plates
* at tt.
.meas tran r_end     find v(r) at=74n
.meas tran b_before  find v(b) at=59n
.meas tran b_end     find v(b) at=74n
.meas tran swing_mv  param='(vdd-r_end)*1000'
.meas tran b_loss_mv param='(b_before-b_end)*1000'
.meas tran pulse_width trig v(pulse) val='vdd/2' rise=1 targ v(pulse) val='vdd/2' fall=1
.meas tran pulse_ns  param='pulse_width*1e9'

* read current of the replica
* R's port current is averaged from 0.9 to 1.3 ns after the pulse rises. The
* window closes inside the shortest pulse (1.33 ns at ff_hot), so it holds the
* sixteen stacks and not the pulse width that the generator sets. It opens
* after the first fast transient, whose charge moved by up to 0.4% with the
* time step at ss_cold. The window is placed in a control block, because a
* measure cannot take its time from another. The block ends ngspice itself,
* which would otherwise run the deck a second time, and prints the analysis
* time first.
.control
run
let half = 0.5 * v(vdd)[0]
meas tran pulse_start when v(pulse)=$&half rise=1
let window_open = pulse_start + 0.9e-9
let window_close = pulse_start + 1.3e-9
meas tran count_from find v(qcount) at=$&window_open
meas tran count_to find v(qcount) at=$&window_close
let read_ua = (count_to - count_from) * 1e-12 / 0.4e-9 * 1e6
print read_ua
rusage all
quit
.endc
.end
