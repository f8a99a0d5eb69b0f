#!/usr/bin/env python3
"""VLNA settling and comparator answer after each code change in the top bench's search."""
import argparse
import sys

import numpy as np

VLNA_BAND_V = 1e-3
FINAL_WINDOW_S = 100e-9
# the rail starts to move while the code bits are still crossing their threshold
EDGE_GUARD_S = 20e-9


def fail(message):
    print(f"search_timing: {message}", file=sys.stderr)
    sys.exit(1)


def read_waves(path):
    # wrdata writes a time column before each vector: VLNA, CMP, CODE0..4 and TRIM_DONE
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"can't read {path}: {error}")
    if data.shape[1] != 16 or data.shape[0] < 2:
        fail(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not 16 columns of a waveform")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path} holds a value that is not finite, or time that does not rise")
    time = data[:, 0]
    vlna, cmp_out = data[:, 1], data[:, 3]
    bits = [data[:, 5 + 2 * k] for k in range(5)]
    done = data[:, 15]
    return time, vlna, cmp_out, bits, done


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="search_waves.txt from a top bench run")
    parser.add_argument("--enable", type=float, default=100e-9, help="EN edge, s")
    parser.add_argument("--search", type=float, default=850e-9,
                        help="clock edge that starts the search and raises CMP_EN, s")
    args = parser.parse_args()

    time, vlna, cmp_out, bits, done = read_waves(args.waves)
    supply = max(np.max(b) for b in bits + [cmp_out, done])
    threshold = supply / 2
    code = sum((b > threshold).astype(int) << k for k, b in enumerate(bits))
    answer = cmp_out > threshold
    done_high = np.nonzero(done > threshold)[0]
    if not len(done_high):
        fail(f"TRIM_DONE never rises in {args.waves}")
    end = time[done_high[0]]
    if not args.search < end:
        fail(f"TRIM_DONE rises at {end * 1e6:.3f} us, before the search starts")

    # the bits of one code step switch a few ps apart, so a step is the first bit's edge and
    # its code is read a nanosecond later
    changes = []
    for i in range(1, len(code)):
        if code[i] != code[i - 1] and args.search < time[i] < end:
            if not changes or time[i] - time[changes[-1]] > 1e-9:
                changes.append(i)
    starts = [args.search] + [time[i] for i in changes]
    stops = starts[1:] + [end]
    codes = [code[np.searchsorted(time, start + 1e-9)] for start in starts]

    print("trial code vlna_v drift_mv vlna_settle_us cmp cmp_final_us trial_us")
    worst_vlna = worst_cmp = 0.0
    for trial, (start, stop) in enumerate(zip(starts, stops), 1):
        inside = (time >= start) & (time < stop - EDGE_GUARD_S)
        t, v, a = time[inside], vlna[inside], answer[inside]
        last = t >= stop - EDGE_GUARD_S - FINAL_WINDOW_S
        final = np.mean(v[last])
        drift = v[last][-1] - v[last][0]
        # the first trial's rail has been settling since EN
        origin = args.enable if trial == 1 else start
        off = np.nonzero(np.abs(v - final) > VLNA_BAND_V)[0]
        vlna_settle = (t[off[-1]] - origin) if len(off) else max(start - origin, 0.0)
        flips = np.nonzero(a[1:] != a[:-1])[0]
        cmp_final = (t[flips[-1] + 1] - start) if len(flips) else 0.0
        worst_vlna = max(worst_vlna, vlna_settle if trial > 1 else 0.0)
        worst_cmp = max(worst_cmp, cmp_final)
        print(f"{trial} {codes[trial - 1]} {final:.4f} {drift * 1e3:.2f} "
              f"{vlna_settle * 1e6:.3f} {int(a[-1])} {cmp_final * 1e6:.3f} {(stop - start) * 1e6:.2f}")
    print(f"vlna_step_settle_us = {worst_vlna * 1e6:.3f}")
    print(f"cmp_answer_us = {worst_cmp * 1e6:.3f}")
    print(f"done_us = {(end - args.enable) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
