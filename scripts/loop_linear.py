"""Open-loop crossover and phase margin of the typical loop values, a hand check before the model."""

import argparse

import numpy as np


def open_loop(frequency, icp, kvco, r1, c1, c2, r3, c3, ratio):
    s = 2j * np.pi * frequency
    zero_branch = r1 + 1 / (s * c1)
    pole_branch = r3 + 1 / (s * c3)
    vctrl = 1 / (1 / zero_branch + s * c2 + 1 / pole_branch)
    vtune = (1 / (s * c3)) / pole_branch
    return icp / (2 * np.pi) * vctrl * vtune * 2 * np.pi * kvco / s / ratio


def crossover(icp, kvco, r1=8e3, c1=90e-12, c2=3.3e-12, r3=4e3, c3=1.55e-12, ratio=32):
    frequency = np.logspace(4, 9, 50001)
    gain = open_loop(frequency, icp, kvco, r1, c1, c2, r3, c3, ratio)
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return frequency[index], 180 + np.degrees(np.angle(gain[index]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp", type=float, default=96e-6)
    parser.add_argument("--r3", type=float, default=4e3)
    parser.add_argument("--c3", type=float, default=1.55e-12)
    arguments = parser.parse_args()
    for kvco in (150e6, 250e6, 377e6, 450e6):
        bandwidth, margin = crossover(arguments.icp, kvco, r3=arguments.r3, c3=arguments.c3)
        print(f"kvco {kvco / 1e6:5.0f} MHz/V  bandwidth {bandwidth / 1e6:5.2f} MHz  phase margin {margin:5.1f} deg")


if __name__ == "__main__":
    main()
