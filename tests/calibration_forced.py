import argparse

parser = argparse.ArgumentParser()
parser.add_argument("values", help="V_rest of each cycle in mV, with commas between them")
parser.add_argument("--rest", type=int, default=20)
parser.add_argument("--jump", type=float, default=40.0)
parser.add_argument("--pwl", required=True, help="file for the source line")
options = parser.parse_args()

values = [float(value) for value in options.values.split(",")]
if any(value == 0 for value in values):
    parser.error("a cycle at 0 mV leaves the comparator's decision open")

# CYCLES
# Ticks are 1 us and the first cycle starts at 1 us. The strobe rises after
# phase 1, the gap, phase 2 and the measure step, and the next cycle starts
# after the update tick and the rest. The comparator takes the sign of Vcdl.
start, n2, step = 1.0, 32, 16
strobes = []
for cycle, value in enumerate(values, 1):
    strobe = start + 200 + 5 + 5 * n2 + 3
    strobes.append(strobe)
    n2 = min(n2 + step, 63) if value > 0 else max(n2 - step, 1)
    step = max(step // 2, 1)
    print(f"cycle {cycle} vrest_mv {value:g} n2 {n2}")
    start = strobe + 1 + options.rest
late = [abs(value) for value in values[7:12]]
print(f"n2_final = {n2}")
print(f"vrest_mv = {max(late):g}")

# SOURCE
# Vcdl holds each cycle's value for 30 us up to 60 ns before its strobe,
# then steps away from zero by the jump, so that a read at the strobe edge
# or after it is off by the jump while the comparator's sign is kept.
points = [(0.0, 0.0)]
for strobe, value in zip(strobes, values):
    jumped = value + (options.jump if value > 0 else -options.jump)
    points += [(strobe - 30, value), (strobe - 0.06, value),
               (strobe - 0.05, jumped), (strobe + 2, jumped)]
pairs = " ".join(f"{time:.3f}u {value / 1000:.6f}" for time, value in points)
with open(options.pwl, "w") as pwl:
    pwl.write(f"VSET TISSUE E1 PWL({pairs})\n")
