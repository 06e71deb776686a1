# Gain requirement and hand model

Two relations sit beside the sizing and are checked on their own: the DC gain that a closed-loop stage
needs for a given accuracy, and the textbook small-signal model of a two-stage amplifier. Neither is a
pass mark for the amplifier. Both are compared here with ngspice, and every figure names the command
that printed it. The gain requirement and the hand model's networks come from commit 258be98, and the
Miller op-amp from commit 96c9c40.

## Gain requirement

A finite op-amp gain A scales the gain of a closed-loop stage by A beta / (1 + A beta), so the static
gain error is 1 / (1 + A beta). Holding it to one part in 2^bits needs A >= (2^bits - 1) / beta. The
closed-loop gain G does not enter the error, but G beta can never exceed 1, and a pair that does is
refused, as are a beta outside (0, 1], a G below 1 and zero bits.

For the first MDAC of the class-AB paper ("A 12 bit 50 MS/s CMOS Nyquist A/D Converter With a Fully
Differential Class-AB Switched Op-Amp", section IV-C), a gain of 4 at a feedback factor of 1/5 and
10-bit accuracy:

```
$ praxsize gain-req --gain 4 --beta 0.2 --bits 10
gain requirement: 74.2 dB (A >= 5115, closed-loop gain 4, feedback factor 0.2, 10 bits)
```

The simpler form 1 / (A beta) <= 2^-bits gives 5120 (74.19 dB), and both agree with the paper's 74.2 dB.

The printed A is the least integer, computed in 128-bit integers from the decimal value of beta, so 0.2
is exactly 1/5. Rounding a floating-point quotient up used to print a figure below the requirement
once A passed about 1e12. At 40 bits and beta 0.2 it now prints `A >= 5497558138875`, which is
(2^40 - 1) / 0.2 exactly, and a request whose A does not fit in 128 bits is refused.

`tests/cases/gain_requirement/sc_gain4.sp` is a charge-transfer stage with Cs = 4 pF, Cf = 1 pF, ideal
switches and an amplifier macro of gain A, which the test writes from the function. It measures the error
of the transferred output after 2 us of settling (`cargo test --test gain_requirement -- --nocapture`):

| A | Static error | Expected | Drift over the last 1 us |
|---|---|---|---|
| 5115 | 9.76564e-4 | 2^-10 = 9.765625e-4 | 1.0e-9 |
| 51150 | 9.77441e-5 | about a tenth | 1.0e-9 |

The test requires the first within 5% of 2^-10 and the second about ten times smaller, so a beta that
was dropped or inverted would fail it.

## Hand model

`src/sizing/hand.rs` holds the relations for a two-stage amplifier with transconductances gm1 and gm2,
node resistances R1 and R2, node capacitances C1 and C2 (the load included) and a compensation capacitor
Cc:

| Figure | Relation |
|---|---|
| Slew rate | SR = I / Cc |
| Unity-gain frequency (textbook) | wt = gm1 / Cc |
| DC gain | A0 = gm1 R1 gm2 R2 |
| Dominant pole | 1 / b1 |
| Miller second pole | gm2 Cc / (C1 C2 + Cc (C1 + C2)) |
| Miller zero | gm2 / Cc, right half plane |

The crossover and the phase and gain margins are found on the model's own poles and zeros at a given
feedback factor, not from wt, because a second pole near the crossover pulls it well below gm1 / Cc.

In the cascoded-Miller loop Cc returns to the source node X of the first-stage cascode (transconductance
gmc, node capacitance Cx), and the input current enters at X as in a folded stage. The denominator is
1 + b1 s + b2 s^2 + b3 s^3 with K = Cx C2 + Cx Cc + Cc C2:

- b1 = R1 C1 + R2 (C2 + Cc) + (Cx + Cc) / gmc + gm2 R1 R2 Cc
- b2 = R1 R2 C1 (C2 + Cc) + (R2 K + R1 C1 (Cx + Cc)) / gmc
- b3 = R1 R2 C1 K / gmc

With a widely separated dominant pole the remaining pair has w0 = sqrt(b1 / b3) and Q = sqrt(b1 b3) / b2.
The numerator gmc gm2 - s Cc / R1 - s^2 Cc C1 gives one zero in each half plane. For a quick estimate,
w0 is close to sqrt(gm2 gmc Cc / (C1 (Cc C2 + Cx (C2 + Cc)))).

`tests/hand_model.rs` builds the same networks from controlled sources in ngspice
(`tests/cases/hand_model/`), runs `.pz` and an AC sweep of the loop gain, and compares
(`cargo test --test hand_model -- --nocapture --test-threads=1`). The values are gm1 = 0.25 mS,
gm2 = 1 mS, R1 = 5 MOhm, R2 = 0.5 MOhm, C2 = 2.4 pF, Cx = 0.1 pF.

| Network | Figure | Model | ngspice |
|---|---|---|---|
| Miller, Cc 0.4 pF, C1 0.1 pF | second pole | 51.34 MHz | 51.54 MHz |
| | zero | 397.9 MHz (RHP) | 397.9 MHz (RHP) |
| | crossover at beta 1 | 63.24 MHz | 63.33 MHz |
| | phase margin | 30.04 deg | 30.10 deg |
| Cascoded, gmc 0.5 mS, Cc 0.4 pF, C1 0.1 pF | pair w0, Q | 202.3 MHz, 1.123 | 202.3 MHz, 1.123 |
| | crossover, phase margin | 126.35 MHz, 47.64 deg | 126.35 MHz, 47.64 deg |
| | gain margin | 4.117 dB | 4.118 dB |
| Cascoded, gmc 0.2 mS | pair w0, Q | 128.0 MHz, 1.769 | 128.0 MHz, 1.769 |
| | phase margin | -30.6 deg | -30.6 deg |
| Cascoded, gmc 1 mS, C1 0.4 pF | real poles | 71.03 and 288.6 MHz | 71.03 and 288.6 MHz |

The Miller second pole reads 0.4% low because the textbook form drops the small terms of b1 and b2. The
cascoded pair agrees to five digits. The first cascoded case shows the hazard that the sizing must
avoid: with gm1 / Cc at 99.5 MHz the loop crosses at 126 MHz, above wt, because a pair with Q = 1.1 lifts
the gain, and the margins are 47.6 deg and 4.1 dB.

## The two-stage Miller op-amp

The hand model is shown on the two-stage op-amp of the lecture slides on operational-amplifier circuits
(section 9.1), drawn on thick-oxide devices: a pmos input pair Q1 and Q2 on the tail Q5, an nmos mirror
load Q3 and Q4, the nmos second stage Q6 with its source Q7, and the bias diode Q8. Cc runs from the
output to the drain of Q2. `tests/cases/miller_opamp/design.toml` asks for 20 MHz into 2 pF at the typical
corner and 3.3 V, with Cc = 0.3 CL and gm6 = 10 gm1.

`praxsize miller` sizes it from the tables. Cc sets gm1 = 2 pi 20 MHz Cc, and gm/ID per role sets each
current (12 /V for the input pair, the mirror and the second stage, 8 /V for the sources). The bias
point is solved with the tables: Q3's VDS is its own VGS, and the pair's source sits one VGS above
vcm = 1.2 V with the n-well at vdd, which puts its VSB near 1 V. Each width is the current over the
table's ID/W at that point, and each device is drawn in fingers of 5 to 10 um. Q6 and Q7 are ratioed
copies of Q4 and Q5, which keeps the systematic offset at zero.

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| Q1, Q2 | 23.02 | 1 | 3 |
| Q3, Q4 | 6.84 | 1 | 1 |
| Q5, Q8 | 16.42 | 1 | 2 |
| Q6 | 68.35 | 1 | 7 |
| Q7 | 82.08 | 1 | 9 |

Cc = 0.6 pF and IREF = 12.57 uA.

At each corner the mirror currents are fixed by the widths, and the bias point is solved again with the
tables at that corner. The hand model is then fed twice: with gm and gds straight from the tables, and
with the square law's gm = 2 ID / (VGS - Vth), where VGS and Vth come from the same operating point and
gds from the tables (the square law has no output resistance of its own). The node capacitances come
from the tables' whole capacitances:

| Node | Capacitance |
|---|---|
| C1, node 1 | Cgg6 - Cgd6 + Cdd2 + Cdd4 |
| C2, the output | CL + Cdd6 - Cgd6 + Cdd7 |
| Cc | Cc + Cgd6, since Q6's gate-drain capacitance bridges node 1 and the output |

The bench (`tests/cases/miller_opamp/miller_opamp.sp`) measures the open loop with the output fed back
through 1 TOhm and 1 F, and the slew rate of a unity-gain buffer stepped by 1 V, between 0.3 V below and
0.3 V above vcm on both edges, keeping the slower.

`make hand-model` (at commit 96c9c40) printed:

| Corner | Figure | Square law | gm/ID tables | ngspice |
|---|---|---|---|---|
| tt, 27 C | unity-gain frequency (MHz) | 28.80 | 17.44 | 17.57 |
| tt, 27 C | phase margin (deg) | 57.18 | 61.72 | 57.80 |
| tt, 27 C | DC gain (dB) | 87.20 | 79.72 | 79.51 |
| tt, 27 C | slew rate (V/us) | 20.94 | 20.94 | 18.50 |
| ss, 125 C | unity-gain frequency (MHz) | 27.81 | 14.20 | 14.32 |
| ss, 125 C | phase margin (deg) | 57.21 | 61.74 | 58.07 |
| ss, 125 C | DC gain (dB) | 89.92 | 79.50 | 79.37 |
| ss, 125 C | slew rate (V/us) | 20.94 | 20.94 | 18.23 |

The supply is 3.3 V at both corners. The gm/ID predictions land within 1% of the bench on the
unity-gain frequency and within 0.3 dB on the DC gain, and they follow the 19% loss of bandwidth from
tt, 27 C to ss, 125 C. The square law, fed the same operating points, promises 28.8 MHz and 87 dB,
because 2 / (VGS - Vth) overstates gm/ID in moderate inversion, and it hardly sees the slow corner. That
is the trap of a square-law spreadsheet.

The model still reads the phase margin 3.7 to 3.9 deg high. It leaves out the mirror pole at Q3's drain.
By the same tables that node holds about 59 fF (Cgg3 + Cgg4 = 44.9 fF, Cdd3 = 4.6 fF, Cdd1 = 9.1 fF)
against gm3 = 75.5 uS, which puts the pole near 205 MHz with its zero an octave above, and that
doublet costs about 2.5 deg at the 17.6 MHz crossover. The bench slews 12 to 13% below I5 / Cc, because part
of the tail current charges the tail node and node 1 during the step.

### What changed with the whole capacitances

Up to commit e350a96 the tables held PSP's intrinsic `cgg` alone, C1 was Q6's gate from gm / (2 pi fT)
and C2 was the load. The same sizing was run once more with a temporary change to `predict`, which was
not committed, that takes C1 as Q6's whole gate capacitance and C2 as the load alone:

| Corner | Figure | Whole Cgg6 only | Node capacitances above | ngspice |
|---|---|---|---|---|
| tt, 27 C | unity-gain frequency (MHz) | 18.05 | 17.44 | 17.57 |
| tt, 27 C | phase margin (deg) | 60.96 | 61.72 | 57.80 |
| ss, 125 C | unity-gain frequency (MHz) | 14.69 | 14.20 | 14.32 |
| ss, 125 C | phase margin (deg) | 61.07 | 61.74 | 58.07 |

The drain capacitances lower both poles, and Cgd6 in parallel with Cc splits them further, so the
crossover moves 3% down onto the bench's and the phase margin rises by 0.7 deg. The design itself
changed too: at gm/ID = 8 the mirror came out 2.3 um wide, narrower than the 5 um fingers the tables
hold for, and the sizing now refuses it (`doc/tables.md`, section "Finger width"). The figures of the
earlier design are therefore not repeated here.

`tests/miller_opamp.rs` repeats this run and holds the gm/ID predictions to the bench within 15% on the
unity-gain frequency, 20% on the slew rate, 2 dB on the DC gain and 8 deg on the phase margin, and
requires both to lose bandwidth at ss, 125 C.
