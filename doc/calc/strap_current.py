#!/usr/bin/env python3
# Average and peak bridge current at load 3, from a behavioural model of the
# synchronous bridge: exact exponentials for each PWM interval, ideal switches
# of resistance ron, 40 periods of phase 1, a 5 us gap, and the phase-2 count
# that leaves the least charge in Cdl.
import math

RS, CDL, PERIOD, N1, CYCLE = 100.0, 1e-6, 5e-6, 40, 400e-6


def settle(v, drive, seconds, tau):
    return drive + (v - drive) * math.exp(-seconds / tau)


def cycle(duty, vddh, ron):
    tau = (RS + 2 * ron) * CDL
    v = charge = 0.0

    # PHASE 1
    for _ in range(N1):
        start, v = v, settle(v, vddh, duty * PERIOD, tau)
        charge += CDL * (v - start)
        v = settle(v, 0.0, (1 - duty) * PERIOD, tau)
    v = settle(v, 0.0, PERIOD, tau)

    # PHASE 2, BEST COUNT
    best = None
    for count in range(1, 80):
        left, taken = v, charge
        for _ in range(count):
            start, left = left, settle(left, -vddh, duty * PERIOD, tau)
            taken += CDL * (start - left)
            left = settle(left, 0.0, (1 - duty) * PERIOD, tau)
        if best is None or abs(left) < abs(best[1]):
            best = (count, left, taken)
    return best


if __name__ == "__main__":
    for duty in (0.2, 0.8):
        for ron in (45.0, 80.0):
            count, left, taken = cycle(duty, 5.5, ron)
            print(f"duty {duty} ron {ron:.0f} Ohm: N2 = {count}, Vcdl left = {left * 1e3:.1f} mV, "
                  f"VDDH charge = {taken * 1e6:.2f} uC, average over 400 us = {taken / CYCLE * 1e3:.1f} mA, "
                  f"peak = {5.5 / (RS + 2 * ron) * 1e3:.1f} mA")
