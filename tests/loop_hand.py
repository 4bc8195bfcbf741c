import argparse
import math

parser = argparse.ArgumentParser()
parser.add_argument("--vdd", type=float, default=5.0)
parser.add_argument("--rs", type=float, default=2e3)
parser.add_argument("--cdl", type=float, default=50e-9)
parser.add_argument("--ron", type=float, default=50.0)
parser.add_argument("--duty1", type=int, default=1)
parser.add_argument("--duty2", type=int, default=1)
parser.add_argument("--rest", type=int, default=20)
parser.add_argument("--cycles", type=int, default=12)
parser.add_argument("--sign", type=int, default=1)
options = parser.parse_args()

# Every tick drives Cdl through one switch, Rs and the other switch towards
# +VDDH, 0 or -VDDH, or leaves it alone while E0 floats. Cel is left out. It
# takes about Cel x dV x Ron / Rs (1.3 pC) from Cdl at each edge of E0 against
# 2.4 nC per pulse, and 10 pF / 50 nF of Vcdl at each release, so it moves
# V_rest by well under 0.1 mV.
tick = 1e-6
decay = math.exp(-tick / ((options.rs + 2 * options.ron) * options.cdl))


def drive(vcdl, target, ticks):
    for _ in range(ticks):
        vcdl = target + (vcdl - target) * decay
    return vcdl


def pwm(vcdl, target, duty, periods):
    for _ in range(periods):
        vcdl = drive(vcdl, target, duty)
        vcdl = drive(vcdl, 0.0, 5 - duty)
    return vcdl


# CYCLES
vcdl, n2, step = 0.0, 32, 16
rests = []
for cycle in range(1, options.cycles + 1):
    vcdl = pwm(vcdl, options.vdd, options.duty1, 40)
    vcdl = drive(vcdl, 0.0, 5)
    vcdl = pwm(vcdl, -options.vdd, options.duty2, n2)
    rest_mv = 1000 * vcdl
    if options.sign * vcdl > 0:
        n2 = min(n2 + step, 63)
    else:
        n2 = max(n2 - step, 1)
    step = max(step // 2, 1)
    vcdl = drive(vcdl, 0.0, options.rest)
    rests.append(rest_mv)
    print(f"cycle {cycle} vrest_mv {rest_mv:.4f} n2 {n2}")

print(f"n2_final = {n2}")
print(f"vrest_mv = {max(abs(value) for value in rests[7:12]):.4f}")
