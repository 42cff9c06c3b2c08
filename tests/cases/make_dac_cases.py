# ============================================================================
# make_dac_cases.py    Writes the bench post cases of tests/cases
# ============================================================================
"""Writes dac_static, dac_compliance and dac_settle beside this file.

The files have the formats that the dac6 decks write, with errors placed
at known codes, voltages and times so that the tests can work the expected
figures by hand. Run it from anywhere: python3 tests/cases/make_dac_cases.py
"""

from pathlib import Path

L, I0 = 250e-9, 2e-12
root = Path(__file__).resolve().parent

def row(values):
    return "".join(f"{v: .10e}  " for v in values).rstrip() + "\n"

def header(names):
    return " " + "".join(f"{n:<18}" for n in names).rstrip() + "\n"

# Static: +0.3 LSB at code 32 and -0.4 LSB over codes 40 to 47, each code held
# 50 ns. A step overshoots and is 0.02 LSB high at 4 ns, which leaves the
# 0.01 LSB band at 6 ns; code 40 is still 0.02 LSB high at 8 ns and leaves at
# 10 ns. The lines change 2 ns after the hold starts.
d = root / "dac_static"; d.mkdir(parents=True, exist_ok=True)
err = {32: 0.3, **{c: -0.4 for c in range(40, 48)}}
cur = [I0 + c * L + err.get(c, 0) * L for c in range(64)]
H, V = 50e-9, 1.08
def levels(c):
    bits = [(c >> k) & 1 for k in (5, 4, 3, 2, 1, 0)]
    lines = [int(c >> 3 >= k) for k in range(1, 8)] + [(c >> k) & 1 for k in (2, 1, 0)]
    return [V * b for b in bits + lines]
text = header(["time", "iout", "vbp", "vcasc", "c5", "c4", "c3", "c2", "c1", "c0",
               "t1", "t2", "t3", "t4", "t5", "t6", "t7", "b2", "b1", "b0"])
for c in range(64):
    bias = [0.6200 + 2e-5 * c, 0.3100 + 5e-5 * (c % 8)]
    late = [(8, 0.02), (12, 0.0)] if c == 40 else [(8, 0.0)]
    points = [(2, 0.5), (4, 0.02)] + late + [(25, 0.0), (49, 0.0)]
    if c == 0:
        points = [(2, 0.0), (4, 0.0), (8, 0.0), (25, 0.0), (49, 0.0)]
    text += row([c * H, cur[max(c - 1, 0)], *bias, *levels(max(c - 1, 0))])
    for ns, over in points:
        text += row([c * H + ns * 1e-9, cur[c] + over * L, *bias, *levels(c)])
(d / "static.dat").write_text(text)
(d / "held.txt").write_text(f"code 32 iout {cur[32] + 0.002 * L:.10e} vbp {0.6200 + 2e-5 * 32:.10e} vcasc {0.3100:.10e}\n")
(d / "sweep.txt").write_text("hold 5e-08 codes 64\n")

# Compliance: cubic deviation, +0.8 % at 0.3 V and -1.5 % at vdd - 0.3 V
d = root / "dac_compliance"; d.mkdir(parents=True, exist_ok=True)
mid = 63 * L
text = header(["v-sweep", "iout", "vbp", "vcasc"])
for k in range(49):
    v = 0.30 + 0.01 * k
    if v < 0.54:
        dev = 0.008 * ((0.54 - v) / 0.24) ** 3
    else:
        dev = -0.015 * ((v - 0.54) / 0.24) ** 3
    if k == 24:
        dev = 0.0
    text += row([v, mid * (1 + dev), 0.6210, 0.3120 + 1e-4 * k / 48])
(d / "compliance.dat").write_text(text)

# Settle: 2 LSB away from the final value just after each measured step
d = root / "dac_settle"; d.mkdir(parents=True, exist_ok=True)
I = lambda c: I0 + c * L
u = 1e-6
points = [(0, I(31)), (0.5, I(31)), (1.0, I(31)), (1.5, I(31)), (2.0, I(31)),
          (2.005, I(32) + 2 * L), (2.015, I(32)), (2.5, I(32)), (3.0, I(32)), (3.5, I(32)), (4.0, I(32)),
          (4.02, I(0)), (4.5, I(0)), (5.0, I(0)), (5.5, I(0)), (6.0, I(0)),
          (6.01, I(63) + 2 * L), (6.03, I(63) - 2 * L), (6.05, I(63)), (6.5, I(63)), (7.0, I(63)), (7.5, I(63)), (8.0, I(63))]
text = header(["time", "iout", "vbp", "vcasc"])
for t, i in points:
    text += row([t * u, i, 0.6200, 0.3110 if t < 6 else 0.3150])
(d / "settle.dat").write_text(text)
(d / "held.txt").write_text("".join(f"code {c} iout {I(c):.10e} vbp {0.62:.10e} vcasc {0.311 if c < 63 else 0.315:.10e}\n"
                                    for c in (31, 32, 0, 63)))
(d / "schedule.txt").write_text("at 0 code 31\nat 2e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\nend 8e-06\n")
