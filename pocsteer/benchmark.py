# ============================================================================
# benchmark.py    generation time and memory of the primitives
# ============================================================================

import os
import subprocess
import sys
import tempfile
import time

CASES = [
    ("cs31, cold device cache", ["prim", "unitarray", "--units", "31"], "cold"),
    ("cs31, warm device cache", ["prim", "unitarray", "--units", "31"], "warm"),
    ("sw1, cold device cache", ["prim", "swpair", "--w", "2u", "--l", "0.13u", "--fingers", "4"], "cold"),
    ("sw1, warm device cache", ["prim", "swpair", "--w", "2u", "--l", "0.13u", "--fingers", "4"], "warm"),
    ("cs127, warm device cache", ["prim", "unitarray", "--units", "127"], "warm"),
]


def run(arguments, cache, output):
    """Run one command in a child; wall time in s and peak memory in MiB."""
    environment = dict(os.environ, POCSTEER_DEVICES=cache)
    start = time.perf_counter()
    child = subprocess.Popen([sys.executable, "-m", "pocsteer.cli"] + arguments + ["-o", output],
                             env=environment, stdout=subprocess.DEVNULL)
    _, status, usage = os.wait4(child.pid, 0)
    wall = time.perf_counter() - start
    if os.waitstatus_to_exitcode(status) != 0:
        raise RuntimeError(f"benchmark: {' '.join(arguments)} failed")
    return wall, usage.ru_maxrss / 1024


def main():
    rows = []
    with tempfile.TemporaryDirectory(prefix="pocsteer-bench-") as work:
        for label, arguments, state in CASES:
            if state == "cold":
                cache = os.path.join(work, f"cold-{len(rows)}")
            else:
                cache = os.path.join(work, "shared")
                run(arguments, cache, os.path.join(work, f"warmup-{len(rows)}"))
            wall, peak = run(arguments, cache, os.path.join(work, f"out-{len(rows)}"))
            rows.append((label, wall, peak))

    print(f"{'case':<28} {'wall s':>8} {'peak MiB':>9}")
    for label, wall, peak in rows:
        print(f"{label:<28} {wall:>8.2f} {peak:>9.1f}")
    print("peak memory is the command's own process and the Magic runs it waited for")
    return 0


if __name__ == "__main__":
    sys.exit(main())
