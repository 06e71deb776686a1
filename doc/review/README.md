# Review studies

These two decks are behavioural studies of the plan, not models of the amplifier, which is not built
yet. They use ideal sources and passives and run in ngspice 45 with one thread.

`pm_two_phases.sp` probes the loop gain of one integrator in both clock phases. A two-pole macro tuned
to 55 deg at the integrating-phase feedback factor (0.552) loses about 8.5 deg at the other phase's
factor (0.842). A macro with a complex non-dominant pair (Q = 4), tuned to the same 55 deg with 3 dB of
gain margin, ends with a negative gain margin in the other phase and so would oscillate.

`settle_reference.sp` steps a response with a 3 ns main time constant and a 0.5% tail of 50 ns, and
measures 0.1% settling against the value at the end of a 50 ns phase and against the value after 1 us.
The first reference passes the step and the second shows the miss.

| Deck | Command | Printed figures |
|---|---|---|
| `pm_two_phases.sp` | `OMP_NUM_THREADS=1 ngspice -b doc/review/pm_two_phases.sp` | `beta_integrate = 0.551724`, `beta_sample = 0.842105`, `pm_integrate_deg = 54.9987`, `pm_sample_deg = 46.5488`, `pm_pair_integrate_deg = 54.9711`, `gm_pair_integrate_db = 2.99368`, `pm_pair_sample_deg = 33.5489`, `gm_pair_sample_db = -0.679212` |
| `settle_reference.sp` | `OMP_NUM_THREADS=1 ngspice -b doc/review/settle_reference.sp` | `settle_phase_end_ns = 29.3044`, `settle_settled_ns = 80.4724`, `error_40ns_phase_end_pct = 0.0408779`, `error_40ns_settled_pct = 0.224828`, `error_50ns_settled_pct = 0.183947` |

Both commands are run from the top of the repository, on the decks as committed in 507f92c.
