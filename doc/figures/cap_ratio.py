# Prints the ratio error of a two-capacitor array from its extracted netlist: python3 doc/figures/cap_ratio.py build/extracted/cap_int.spice A B
import re
import sys

UNIT_FF = 51.4  # one 5.8 um cap_cmim unit at tt, from doc/figures/cap_unit.sp

path, a, b = sys.argv[1], sys.argv[2], sys.argv[3]
units = {a: 0, b: 0}
coupling = {}
with open(path) as netlist:
    for line in netlist:
        words = line.split()
        if not words:
            continue
        if words[0].startswith("X") and "cap_cmim" in words:
            top, bottom = words[1], words[2]
            if (top, bottom) == (f"{a}_top", f"{a}_bot"):
                units[a] += 1
            elif (top, bottom) == (f"{b}_top", f"{b}_bot"):
                units[b] += 1
        elif re.match(r"Cw\d+", words[0]):
            coupling[frozenset(words[1:3])] = float(words[3]) * 1e15
if not units[a] or not units[b]:
    sys.exit(f"{path}: no {a} or {b} units found")


def c(x, y):
    return coupling.get(frozenset((x, y)), 0.0)


ideal = units[a] / units[b]
print(f"{path}: {units[a]} and {units[b]} units, {a}_bot-{b}_bot {c(a + '_bot', b + '_bot'):.3f} fF")
# which plate of each capacitor sits on the amplifier's virtual ground
for a_vg, b_vg in (("top", "top"), ("top", "bot"), ("bot", "top")):
    a_other = "bot" if a_vg == "top" else "top"
    b_other = "bot" if b_vg == "top" else "top"
    vg = {f"{a}_{a_vg}", f"{b}_{b_vg}"}
    ca = units[a] * UNIT_FF + sum(c(f"{a}_{a_other}", n) for n in vg)
    cb = units[b] * UNIT_FF + sum(c(f"{b}_{b_other}", n) for n in vg)
    print(f"  {a} {a_vg} and {b} {b_vg} on the virtual ground: ratio {ca / cb:.4f}, {100 * (ca / cb / ideal - 1):+.2f}%")
