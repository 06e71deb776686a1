"""Where the output common mode's tail after a vcm step comes from, on the amplifier of this commit.

Runs benches/vcm_step.sp at ss, 2.7 V, 125 C and ff, 3.6 V, -40 C on the emitted amplifier and on
copies of it, each edited to cut one candidate path, then the loop bench for the common-mode
crossover. The edits name devices and nets of classab_opamp as emitted at this commit, so the study
stops with the missing line when the circuit has changed. Run `make emit` first; needs PDK_ROOT.
Usage: python3 doc/figures/vcm_step_paths.py [VIEWS]   (VIEWS defaults to build)
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop_figures  # noqa: E402
import vcm_step_figures  # noqa: E402

CORNERS = {
    "ss, 2.7 V, 125 C": ("mos_ss", "res_wcs", "cap_wcs", 125, 2.7),
    "ff, 3.6 V, -40 C": ("mos_ff", "res_bcs", "cap_bcs", -40, 3.6),
}


class StudyError(Exception):
    pass


def replace(text, old, new):
    if old not in text:
        raise StudyError(f"the amplifier or bench no longer holds '{old.strip()}'")
    return text.replace(old, new)


# each variant edits (amplifier netlist, bench deck, corner) into a new pair

def as_emitted(amplifier, deck, corner):
    # the sense node goes to a second file under the same column names, so the bench's reader takes it
    written = "wrdata vcm_step.data cm ref"
    return amplifier, replace(deck, written, written + "\nlet cm = v(xdut.vavg)\nwrdata sense.data cm ref")


def step_at_error_input_only(amplifier, deck, corner):
    amplifier = replace(amplifier, "Xerr vavg vcm tc3", "Xerr vavg vcmerr tc3")
    step = "vref vcm 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+rise} {vdd/2+step})"
    deck = replace(deck, step, ".global vcmerr\nvref vcm 0 {vdd/2}\n" + step.replace("vref vcm", "verr vcmerr"))
    return amplifier, replace(deck, "let ref = v(vcm)", "let ref = v(vcmerr)")


def step_everywhere_but_error_input(amplifier, deck, corner):
    amplifier = replace(amplifier, "Xerr vavg vcm tc3", "Xerr vavg vcmerr tc3")
    step = "vref vcm 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+rise} {vdd/2+step})"
    return amplifier, replace(deck, step, ".global vcmerr\nverr vcmerr 0 {vdd/2}\n" + step)


def in_network(network):
    def edit(amplifier, deck, corner):
        placed = "xnp outp inn vcm net_second_hold\nxnn outn inp vcm net_second_hold"
        return amplifier, replace(deck, placed, placed.replace("net_second_hold", network))
    return edit


def input_common_mode_held(amplifier, deck, corner):
    network = "xnp outp inn vcm net_second_hold\nxnn outn inp vcm net_second_hold"
    held = "einp inp 0 vol='vdd/2 - 0.9*(v(outp)-v(outn))/2'\neinn inn 0 vol='vdd/2 + 0.9*(v(outp)-v(outn))/2'"
    return amplifier, replace(deck, network, held)


def bias_lines_held(amplifier, deck, corner):
    lines = ["vbp vdd", "ibias vss", "vbpc vdd", "vbnc vss", "vabp vdd", "vabn vss"]
    for net in ("vbp", "ibias", "vbpc", "vbnc", "vabp", "vabn"):
        if f" {net} " not in amplifier:
            raise StudyError(f"the amplifier no longer has the net {net}")
    caps = "".join(f"Cheld{index} {line} 1u\n" for index, line in enumerate(lines))
    return replace(amplifier, ".ends classab_opamp", caps + ".ends classab_opamp"), deck


def ideal_sense_resistors(amplifier, deck, corner):
    resistance = corner["sense_ohm"]
    amplifier = replace(amplifier, "Xrs_p senp vavg vss res_cm", f"Rrs_p senp vavg {resistance:.6g}")
    return replace(amplifier, "Xrs_n senn vavg vss res_cm", f"Rrs_n senn vavg {resistance:.6g}"), deck


def reference_through_a_replica(amplifier, deck, corner):
    replica = "Xerr vavg vrep tc3 xe es vdd err_p\nXrr_p vcm vrep vss res_cm\nXrr_n vcm vrep vss res_cm\nXrc_p vrep vcm vrep vcm vss cap_cm\nXrc_n vrep vcm vrep vcm vss cap_cm"
    return replace(amplifier, "Xerr vavg vcm tc3 xe es vdd err_p", replica), deck


def sense_scaled(capacitors, shorter):
    """Sense capacitors in `capacitors` copies, sense resistor bars `shorter` times shorter."""
    def edit(amplifier, deck, corner):
        extra = "".join(f"Xcs_p{k} vavg senp vavg senp vss cap_cm\nXcs_n{k} vavg senn vavg senn vss cap_cm\n" for k in range(2, capacitors + 1))
        amplifier = replace(amplifier, "Xrs_p senp vavg vss res_cm\n", extra + "Xrs_p senp vavg vss res_cm\n")
        body = amplifier.split(".subckt res_cm", 1)[1].split(".ends res_cm", 1)[0]
        bars = re.findall(r"^XR\d+ .* rhigh .*$", body, flags=re.M)
        if not bars:
            raise StudyError("res_cm no longer holds rhigh bars")
        scaled = body
        for bar in bars:
            length = re.search(r" l=([0-9.]+)u ", bar)
            scaled = scaled.replace(bar, bar.replace(length.group(0), f" l={float(length.group(1)) / shorter:.6g}u "))
        return amplifier.replace(body, scaled), deck
    return edit


# name, edit, and whether the loop bench runs on the edited amplifier too
VARIANTS = [
    ("as emitted", as_emitted, True),
    ("in net_first_hold", in_network("net_first_hold"), False),
    ("in net_first_transfer", in_network("net_first_transfer"), False),
    ("in net_second_transfer", in_network("net_second_transfer"), False),
    ("step at the error amplifier's vcm input only", step_at_error_input_only, False),
    ("step everywhere but the error amplifier", step_everywhere_but_error_input, False),
    ("inputs' common mode held, 0.9 differential feedback", input_common_mode_held, False),
    ("bias gate lines held by 1 uF", bias_lines_held, False),
    ("sense resistors ideal, same value", ideal_sense_resistors, False),
    ("vcm through a replica of the sense network", reference_through_a_replica, True),
    ("sense capacitors x6, resistor bars 6 times shorter", sense_scaled(6, 6), True),
    ("sense resistor bars 10 times shorter", sense_scaled(1, 10), True),
]


def header(corner, amplifier_path):
    mos, res, cap, temp, vdd = corner
    return f"* {mos}, {vdd} V, {temp} C\n.lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n.param vdd={vdd} cload=1e-12\n.include {amplifier_path}\n"


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    if run.returncode != 0:
        raise StudyError(f"ngspice failed in {folder}:\n{run.stdout[-2000:]}")
    return run.stdout, time.monotonic() - start


def sense_network(folder, corner, views, bias):
    """Resistance of one res_cm and capacitance of one cap_cm, both ends at `bias`."""
    deck = header(corner, views / "spice/classab_opamp.spice") + f"""
va a 0 dc {bias} ac 1
vb b 0 dc {bias}
xr a b 0 res_cm
vc c 0 dc {bias} ac 1
vd d 0 dc {bias}
xc d c d c 0 cap_cm
.control
ac lin 1 10k 10k
let g = real(-i(va))
let c = real(imag(-i(vc)) / (2 * pi * frequency))
print g c
.endc
.end
"""
    text, _ = ngspice(folder, deck)
    values = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in ("g", "c"):
            values[parts[0]] = float(parts[1].split(",")[0])
    if len(values) != 2:
        raise StudyError(f"no sense network figures in {folder}")
    return 1 / values["g"], values["c"]


def step_start(reference):
    """Index of the last sample before vcm moves, as benches/vcm_step_figures.py finds it."""
    return max(index for index, ref in enumerate(reference) if abs(ref - reference[0]) <= 1e-3 * abs(reference[-1] - reference[0]))


def tail(path):
    """Time constant and starting amplitude of the tail, from the residual 60 and 140 ns after the step."""
    times, common, reference = vcm_step_figures.read(path)
    start = step_start(reference)
    step_time, before, final = times[start], common[start], common[-1]
    early, late = ((vcm_step_figures.value_at(times, common, step_time + t) - final) / (final - before) for t in (60e-9, 140e-9))
    if not 0 < late < early:
        return None
    tau = 80e-9 / math.log(early / late)
    return tau, early * math.exp(60e-9 / tau)


def common_mode_loop(folder, corner, views, amplifier_path):
    """Unity frequency (MHz) and phase margin (deg) of the common-mode loop, and the differential margin (deg), in the hold network."""
    loop = (ROOT / "benches/loop.sp").read_text().split("\n", 1)[1].replace("$ROOT/build/benches", str(views / "benches"))
    ngspice(folder, header(corner, amplifier_path) + loop)
    figures = dict(loop_figures.figures(folder)[0])
    return figures["ugf_cm_second_hold_mhz"], figures["pm_cm_second_hold_deg"], figures["pm_dm_second_hold_deg"]


def main(argv):
    views = Path(argv[1] if len(argv) > 1 else ROOT / "build").resolve()
    amplifier = (views / "spice/classab_opamp.spice").read_text()
    bench = (ROOT / "benches/vcm_step.sp").read_text().split("\n", 1)[1].replace("$ROOT/build/benches", str(views / "benches"))
    work = Path(tempfile.mkdtemp(prefix="vcm_step_paths."))
    try:
        for label, corner in CORNERS.items():
            print(f"== {label}")
            notes = {}
            for index, (name, edit, with_loop) in enumerate(VARIANTS):
                folder = work / f"{corner[0]}_{index}"
                folder.mkdir(parents=True)
                edited, deck = edit(amplifier, bench, notes)
                (folder / "classab_opamp.spice").write_text(edited)
                _, seconds = ngspice(folder, header(corner, folder / "classab_opamp.spice") + deck)
                if with_loop:
                    unity, margin, differential = common_mode_loop(folder / "loop", corner, views, folder / "classab_opamp.spice")
                    print(f"{name}: common-mode loop in the hold network crosses unity at {unity:.1f} MHz with {margin:.1f} deg, differential margin {differential:.1f} deg")
                data = folder / "vcm_step.data"
                try:
                    figures = dict(vcm_step_figures.figures(data))
                except vcm_step_figures.BenchError as error:
                    # a run the bench refuses: say why, and how far the output strays after the read point
                    times, common, reference = vcm_step_figures.read(data)
                    reason = str(error).split(": ", 1)[1]
                    read_time = times[step_start(reference)] + vcm_step_figures.READ_S
                    stray = max(abs(cm - common[-1]) for t, cm in zip(times, common) if t >= read_time)
                    print(f"{name}: {reason}; {stray * 1e3:.3g} mV from the last sample after the read point ({seconds:.1f} s)")
                    continue
                fit = tail(data)
                shape = f", tail {fit[0] * 1e9:.1f} ns from {fit[1]:.2f}" if fit else ", no single tail"
                print(f"{name}: residual {figures['residual_40ns']:.4f}, peak {figures['cm_peak_ratio']:.3f}{shape} ({seconds:.1f} s)")
                if index == 0:
                    times, sense, reference = vcm_step_figures.read(folder / "sense.data")
                    step_time, before, final = times[step_start(reference)], sense[step_start(reference)], sense[-1]
                    away = [(vcm_step_figures.value_at(times, sense, step_time + t * 1e-9) - final) / (final - before) for t in (10, 20, 40)]
                    print(f"sense node vavg: {away[0]:+.3f}, {away[1]:+.3f} and {away[2]:+.3f} of its move from its final value 10, 20 and 40 ns after the step")
                    _, common, _ = vcm_step_figures.read(data)
                    resistance, capacitance = sense_network(work / f"{corner[0]}_sense", corner, views, common[0])
                    notes["sense_ohm"] = resistance
                    print(f"sense network: {resistance * 1e-3:.1f} kOhm and {capacitance * 1e15:.1f} fF per side, R C = {resistance * capacitance * 1e9:.1f} ns")

    except (StudyError, vcm_step_figures.BenchError, loop_figures.BenchError) as error:
        print(f"vcm_step_paths: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
