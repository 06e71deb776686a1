Settling error against the phase end and against the settled value

* 1 V step with a 3 ns main response and a 0.5% tail of 50 ns
Vstep in 0 pulse(0 1 0 1p)
Rfast in fast 1k
Cfast fast 0 3p
Rtail in tail 1k
Ctail tail 0 50p
Bout out 0 v = 0.995*v(fast) + 0.005*v(tail)

.control
tran 20p 1u 0 20p

* references
meas tran v_phase_end find v(out) at=50n
meas tran v_settled find v(out) at=1u

let error_phase_end = abs(v(out) - v_phase_end)
let error_settled = abs(v(out) - v_settled)

* 0.1% band of the 1 V step
meas tran settle_phase_end when error_phase_end=1m cross=last from=0 to=50n
meas tran settle_settled when error_settled=1m cross=last
meas tran error_40ns_phase_end find error_phase_end at=40n
meas tran error_40ns_settled find error_settled at=40n
meas tran error_50ns_settled find error_settled at=50n

let settle_phase_end_ns = settle_phase_end*1e9
let settle_settled_ns = settle_settled*1e9
let error_40ns_phase_end_pct = error_40ns_phase_end*100
let error_40ns_settled_pct = error_40ns_settled*100
let error_50ns_settled_pct = error_50ns_settled*100

echo
echo settle_phase_end_ns = $&settle_phase_end_ns
echo settle_settled_ns = $&settle_settled_ns
echo error_40ns_phase_end_pct = $&error_40ns_phase_end_pct
echo error_40ns_settled_pct = $&error_40ns_settled_pct
echo error_50ns_settled_pct = $&error_50ns_settled_pct
.endc

.end
