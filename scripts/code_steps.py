"""Ilorel trim-code stimulus: PWL sources for the seven trim bits of a code sequence"""

import sys


def bit_sources(codes, times_us, edge_ns=0.1):
    """Return one PWL source line a bit for codes[i] applied from times_us[i]."""
    if len(codes) != len(times_us) or not codes:
        raise ValueError("need one start time for each code")
    if times_us[0] != 0 or any(b <= a for a, b in zip(times_us, times_us[1:])):
        raise ValueError("start times must begin at 0 and rise")
    if any(not 0 <= code <= 127 for code in codes):
        raise ValueError("codes run from 0 to 127")
    lines = []
    for bit in range(7):
        level = [(code >> bit) & 1 for code in codes]
        points = [f"0 {{vdd*{level[0]}}}"]
        for i in range(1, len(codes)):
            if level[i] != level[i - 1]:
                start = times_us[i]
                points.append(f"{start}u {{vdd*{level[i - 1]}}}")
                points.append(f"{start + edge_ns * 1e-3:.4f}u {{vdd*{level[i]}}}")
        lines.append(f"vt{bit} t{bit}s 0 pwl({' '.join(points)})")
    return lines


def main(argv):
    if len(argv) != 4:
        print("usage: code_steps.py CODES TIMES_US TITLE  (comma-separated lists)", file=sys.stderr)
        return 2
    codes = [int(value) for value in argv[1].split(",")]
    times = [float(value) for value in argv[2].split(",")]
    print(f"* {argv[3]}")
    print("* Typed out by scripts/code_steps.py; do not edit by hand.")
    print(f"* codes {argv[1]} from {argv[2]} us")
    print("\n".join(bit_sources(codes, times)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
