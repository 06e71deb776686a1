* modes: supply current and outputs of classab_opamp when active, idle, waking, powered down and back
* One transient from the operating point runs the modes in turn: active, en low for idle_span, en high
* again for wake_span, pd high with the reference off for pd_span and one window, then pd low with the
* reference back for back_span. Each current is averaged over one window at the end of its mode, the
* power-down one from pd_span after pd rises.

.param cload=1e-12
.param t_idle=200n idle_span=2u window=100n wake_span=1u pd_span=10u edge=1n grid=4n
.param t_wake={t_idle + idle_span}
.param t_pd={t_wake + wake_span}
.param back_span=5u back_grid=1u back_step=8n
.param t_read={t_pd + pd_span}
.param t_back={t_read + window}
.param t_stop={t_back + back_span}

vsup vdd 0 {vdd}
vref vcm 0 {vdd/2}
iref vdd ibias pwl(0 10u {t_pd} 10u {t_pd + edge} 0 {t_back} 0 {t_back + edge} 10u)
ven en 0 pwl(0 {vdd} {t_idle - window} {vdd} {t_idle} {vdd} {t_idle + edge} 0 {t_wake} 0 {t_wake + edge} {vdd})
vpd pd 0 pwl(0 0 {t_pd} 0 {t_pd + edge} {vdd} {t_back} {vdd} {t_back + edge} 0)

* Each corner of this idle source is a breakpoint, so ngspice steps at most one grid apart from the
* idle window to the end of the wake span and strides through the rest. At 6db50fe a 2 ns step everywhere
* read wake_ns within 1.9 ns and every current within 0.13% of this deck at all 27 points, in three
* times the time.
vgrid grid 0 pulse(0 0 {t_wake - window} {grid} {grid} {grid} {3 * grid} {ceil((window + wake_span) / (3 * grid))})
rgrid grid 0 1k
* a grid of back_step through the first back_grid after pd falls, where return_ns is read; on the
* views of f2e13c8 it reads return_ns within 2 ns of a 2 ns step everywhere at three points. At ss,
* 2.7 V, -40 C a 4 ns grid took 17.5 s a run against 12.2 s, and no grid read 30 ns short.
vback back 0 pulse(0 0 {t_back} {back_step} {back_step} {back_step} {3 * back_step} {ceil(back_grid / (3 * back_step))})
rback back 0 1k

xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* 10 MOhm and 0.5 pF from each output to the other input and from each input to vcm set a feedback
* factor of 0.5 from DC up (0.44 at high frequency with the input pairs' 0.14 pF). The resistors draw
* at most 90 nA from an output 1.8 V off vcm, a tenth of the power-down limit, and the capacitors add
* 0.25 pF to each 1 pF load. Smaller resistors make the operating point hard to find: with 1 MOhm
* ngspice falls back to its transient operating point at three of the 27 points, with 200 kOhm it
* fails at two.
rfp outp inn 10meg
cfp outp inn 0.5p
rgn inn vcm 10meg
cgn inn vcm 0.5p
rfn outn inp 10meg
cfn outn inp 0.5p
rgp inp vcm 10meg
cgp inp vcm 0.5p

.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

* The common mode creeps back through the edge of the wake band at about 0.2 mV/ns, so the default
* reltol's 1.6 mV would move wake_ns by several ns.
.option reltol=1e-4

.csparam t_idle = {t_idle}
.csparam t_wake = {t_wake}
.csparam t_pd = {t_pd}
.csparam t_read = {t_read}
.csparam t_back = {t_back}
.csparam t_stop = {t_stop}
.csparam window = {window}
.csparam edge = {edge}

.control
set num_threads=1
tran 1n $&t_stop 0 100n
let idd = -i(vsup)

* Currents are averaged over each window by the trapezoid rule, because the trapezoidal integration can
* leave a supply current alternating between two values from one step to the next. The corners of en
* and pd put a sample on each window's edges, found to within a hundredth of the edge.
let last = length(time) - 1
let start = time[0, last - 1]
let end = time[1, last]
let middle = (idd[0, last - 1] + idd[1, last]) / 2
let tolerance = edge / 100

* active, at the end of the active span
let active_step = (start ge t_idle - window - tolerance) * (end le t_idle + tolerance) * (end - start)
let active_idd_ua = 1e6 * mean(active_step * middle) / mean(active_step)
echo "active_idd_ua = $&active_idd_ua"

* idle, at the end of the idle span
let idle_from = t_wake - window
let step = (start ge idle_from - tolerance) * (end le t_wake + tolerance) * (end - start)
let idle_idd_ua = 1e6 * mean(step * middle) / mean(step)
echo "idle_idd_ua = $&idle_idd_ua"
let idling = (time ge idle_from) * (time le t_wake)
let error_p = vecmax(idling * abs(v(outp) - v(vcm)))
let error_n = vecmax(idling * abs(v(outn) - v(vcm)))
let idle_cm_error_mv = 1e3 * error_p
if error_n > error_p
  let idle_cm_error_mv = 1e3 * error_n
end
echo "idle_cm_error_mv = $&idle_cm_error_mv"

* wake, from the last sample outside the band before pd rises
let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
let waking = (time ge t_wake) * (time le t_pd)
let outside = waking * (abs(cm_error) gt 25m)
let last_outside = vecmax(outside * time)
let wake_ns = 0
if last_outside > 0
  let wake_ns = 1e9 * (last_outside - t_wake)
end
echo "wake_ns = $&wake_ns"

* power-down, pd_span after pd rises
let step = (start ge t_read - tolerance) * (end le t_back + tolerance) * (end - start)
let pd_idd_ua = 1e6 * mean(step * middle) / mean(step)
echo "pd_idd_ua = $&pd_idd_ua"

* back from power-down: the supply current and both outputs' common and differential mode over the
* last window, each against its value over the active window
let cm = (v(outp) + v(outn)) / 2
let dm = v(outp) - v(outn)
let cm_middle = (cm[0, last - 1] + cm[1, last]) / 2
let dm_middle = (dm[0, last - 1] + dm[1, last]) / 2
let active_cm = mean(active_step * cm_middle) / mean(active_step)
let active_dm = mean(active_step * dm_middle) / mean(active_step)
let step = (start ge t_stop - window - tolerance) * (end - start)
let back_idd_ua = 1e6 * mean(step * middle) / mean(step)
echo "back_idd_ua = $&back_idd_ua"
let back_cm_mv = 1e3 * abs(mean(step * cm_middle) / mean(step) - active_cm)
echo "back_cm_mv = $&back_cm_mv"
let back_dm_mv = 1e3 * abs(mean(step * dm_middle) / mean(step) - active_dm)
echo "back_dm_mv = $&back_dm_mv"

* return, from pd falling to the last sample with the output common mode more than 25 mV from vcm or
* the differential output more than 25 mV from its active value; back_span when it never gets there
let returning = time ge t_back
let outside = returning * (((abs(cm - v(vcm)) gt 25m) + (abs(dm - active_dm) gt 25m)) gt 0)
let last_outside = vecmax(outside * time)
let return_ns = 0
if last_outside > 0
  let return_ns = 1e9 * (last_outside - t_back)
end
echo "return_ns = $&return_ns"
.endc
.end
