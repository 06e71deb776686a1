"""Natural frequency and Q of the non-dominant pole pair, fitted to a loop gain that ngspice wrote out.

The model is T(jw) = K / (jw (1 + jw / (Q w0) + (jw / w0)^2)): an integrator for the dominant pole,
which lies decades below the band, times the pair. The fit is Levy's linear least squares, with each
equation divided by jw T so that every frequency weighs by its relative error:

    K / (jw T) - a1 jw - a2 (jw)^2 = 1,  a1 = 1 / (Q w0),  a2 = 1 / w0^2

Its real part gives K Re(1 / (jw T)) + a2 w^2 = 1 and its imaginary part K Im(1 / (jw T)) - a1 w = 0.
Frequencies are taken relative to the crossover so that the normal equations stay well conditioned.

    python3 pole_fit.py loop_open.data [column]

reads a wrdata file written with wr_singlescale and wr_vecnames (doc/figures/loop_open.sp writes
loop_open.data with column t) and fits from 0.1 to 3 times the unity crossover.
"""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from loop_figures import BenchError, read  # noqa: E402

# the band of the fit, in multiples of the unity crossover
BAND = (0.1, 3.0)


class FitError(Exception):
    pass


def unity_hz(frequencies, loop):
    """The last frequency where |loop| falls through unity, interpolated in log-log."""
    for index in range(len(loop) - 1, 0, -1):
        high, low = abs(loop[index - 1]), abs(loop[index])
        if high >= 1.0 > low:
            fraction = math.log(high) / (math.log(high) - math.log(low))
            f_low, f_high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(f_low + fraction * (f_high - f_low))
    raise FitError("the loop gain never falls through unity in the band")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting of a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the normal equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    answer = [0.0] * size
    for row in range(size - 1, -1, -1):
        answer[row] = (rows[row][size] - sum(rows[row][k] * answer[k] for k in range(row + 1, size))) / rows[row][row]
    return answer


def fit(frequencies, loop, band=BAND):
    """K, w0 (Hz) and Q of the model over band times the unity crossover, and the crossover (Hz)."""
    crossover = unity_hz(frequencies, loop)
    low, high = band[0] * crossover, band[1] * crossover
    chosen = [(f, t) for f, t in zip(frequencies, loop) if low <= f <= high]
    if len(chosen) < 6:
        raise FitError(f"{len(chosen)} points between {low:.3g} and {high:.3g} Hz, fewer than 6")
    if any(t == 0 for _, t in chosen):
        raise FitError("the loop gain is zero in the band")

    # unknowns K / wc, a1 wc and a2 wc^2 with x = w / wc; rows of [coefficients] = right-hand side
    rows = []
    for f, t in chosen:
        x = f / crossover
        inverse = 1.0 / (1j * x * t)
        rows.append(([inverse.real, 0.0, x * x], 1.0))
        rows.append(([inverse.imag, -x, 0.0], 0.0))
    normal = [[sum(row[i] * row[j] for row, _ in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in rows) for i in range(3)]
    k_scaled, a1_scaled, a2_scaled = solve(normal, right)
    if a2_scaled <= 0 or a1_scaled <= 0:
        raise FitError(f"no damped pole pair fits the band (a1 wc = {a1_scaled:.4g}, a2 wc^2 = {a2_scaled:.4g})")

    w_crossover = 2 * math.pi * crossover
    a1, a2 = a1_scaled / w_crossover, a2_scaled / w_crossover**2
    w0 = 1.0 / math.sqrt(a2)
    q = math.sqrt(a2) / a1
    if q <= 0.5:
        # 1 + a1 s + a2 s^2 then has real roots; name them instead of a pair
        root = math.sqrt(a1 * a1 - 4 * a2)
        low_pole, high_pole = 2 / (a1 + root), (a1 + root) / (2 * a2)
        raise FitError(f"no complex pole pair fits the band: Q = {q:.3g}, real poles at {low_pole / (2 * math.pi):.4g} and {high_pole / (2 * math.pi):.4g} Hz")

    worst = 0.0
    for f, t in chosen:
        s = 2j * math.pi * f
        model = model_loop(k_scaled * w_crossover, w0, q, s)
        worst = max(worst, abs(model / t - 1.0))
    return {"k": k_scaled * w_crossover, "w0_hz": w0 / (2 * math.pi), "q": q, "unity_hz": crossover, "points": len(chosen), "worst_error": worst}


def model_loop(k, w0, q, s):
    """K / (s (1 + s / (Q w0) + (s / w0)^2)) with w0 in rad/s."""
    return k / (s * (1 + s / (q * w0) + (s / w0) ** 2))


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: pole_fit.py FILE [COLUMN]", file=sys.stderr)
        return 2
    try:
        frequencies, columns = read(argv[1])
        name = argv[2] if len(argv) == 3 else next(iter(columns))
        if name not in columns:
            raise FitError(f"{argv[1]}: no column {name}, only {' '.join(columns)}")
        result = fit(frequencies, columns[name])
    except (BenchError, FitError) as error:
        print(f"pole_fit: {error}", file=sys.stderr)
        return 1
    phase = 180.0 + math.degrees(cmath.phase(model_loop(result["k"], 2 * math.pi * result["w0_hz"], result["q"], 2j * math.pi * result["unity_hz"])))
    print(f"result unity_hz {result['unity_hz']:.6g}")
    print(f"result w0_hz {result['w0_hz']:.6g}")
    print(f"result q {result['q']:.6g}")
    print(f"result k {result['k']:.6g}")
    print(f"result model_pm_deg {phase:.6g}")
    print(f"result worst_error {result['worst_error']:.4g}")
    print(f"result points {result['points']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
