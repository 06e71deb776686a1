* vcm_step: output common mode of classab_opamp after a 10 mV step on vcm, in the hold network
* The amplifier closes its loop through the hold-phase network of build/benches/biquad_networks.spice
* (praxsize emit), whose 1 ms resistors set the inputs' DC level, so the operating point needs no servo
* and the run starts settled. Both hold networks are the same circuit; the second integrator's is placed.
* The run ends 1 us after the step, fourteen time constants of the slowest tail seen, on the amplifier
* before vcm reached the error pair through a copy of the sense network (71 ns at ss, 2.7 V, 125 C, from
* doc/figures/vcm_step_paths.py at 5a6be01). benches/vcm_step_figures.py takes the
* last sample as the final value and refuses a run that still drifts.

.include $ROOT/build/benches/biquad_networks.spice

.param tstep=20n rise=0.1n step=10m

vsup vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
iref vdd ibias 10u

vref vcm 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+rise} {vdd/2+step})

* Each corner of this idle source is a breakpoint, so ngspice takes fine steps from the step to just
* past the read point and lands on it, while tmax lets it stride through the settled stretches.
vgrid grid 0 pwl(0 0 {tstep} 0
+ {tstep+1n} 0 {tstep+2n} 0 {tstep+3n} 0 {tstep+4n} 0 {tstep+5n} 0 {tstep+6n} 0 {tstep+7n} 0
+ {tstep+8n} 0 {tstep+9n} 0 {tstep+10n} 0 {tstep+11n} 0 {tstep+12n} 0 {tstep+13n} 0 {tstep+14n} 0
+ {tstep+15n} 0 {tstep+16n} 0 {tstep+17n} 0 {tstep+18n} 0 {tstep+19n} 0 {tstep+20n} 0 {tstep+21n} 0
+ {tstep+22n} 0 {tstep+23n} 0 {tstep+24n} 0 {tstep+25n} 0 {tstep+26n} 0 {tstep+27n} 0 {tstep+28n} 0
+ {tstep+29n} 0 {tstep+30n} 0 {tstep+31n} 0 {tstep+32n} 0 {tstep+33n} 0 {tstep+34n} 0 {tstep+35n} 0
+ {tstep+36n} 0 {tstep+37n} 0 {tstep+38n} 0 {tstep+39n} 0 {tstep+40n} 0 {tstep+41n} 0 {tstep+42n} 0
+ {tstep+43n} 0 {tstep+44n} 0 {tstep+45n} 0)
rgrid grid 0 1k

xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp
cloadp outp 0 {cload}
cloadn outn 0 {cload}
xnp outp inn vcm net_second_hold
xnn outn inp vcm net_second_hold

.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1.02u 0 20n
let cm = (v(outp) + v(outn)) / 2
let ref = v(vcm)
wrdata vcm_step.data cm ref
.endc
.end
