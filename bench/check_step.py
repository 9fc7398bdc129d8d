"""Is the timing-check deck's 5 ps print step converged?  The same bisections with a 1 ps
step, on sg13g2_dfrbp_1 at 60 ps slews (setup, hold, recovery, removal, CLK pulse width).

    python3 bench/check_step.py [--build build]
"""
from __future__ import annotations

import argparse
from pathlib import Path

import ifstac.constraint as C
from ifstac.kit import Kit
from ifstac.sim import Runner
from ifstac.worst import open_bench


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    kit = Kit()
    b = open_bench(kit, kit.corner("typ"), "sg13g2_dfrbp_1")
    states, parent = b.explore()
    cands = C.candidate_checks(b, states)
    keys = [("setup", "D", "rise"), ("hold", "D", "fall"), ("recovery", "RESET_B", "rise"),
            ("removal", "RESET_B", "rise"), ("mpw", "CLK", "rise")]
    runner = Runner(kit, Path(a.build), progress=False)
    res = {}
    for step in (5e-12, 1e-12):
        C.STEP = step
        ss = [C.start_search(C.CheckBench(b, cands[k][0], 60e-12, 60e-12, parent)) for k in keys]
        res[step] = C.run_searches(ss, runner)
    print(f"{'check':<28} {'5 ps step':>10} {'1 ps step':>10} {'diff':>8}")
    for k, v5, v1 in zip(keys, res[5e-12], res[1e-12]):
        print(f"{':'.join(k):<28} {v5 * 1e12:>9.1f}p {v1 * 1e12:>9.1f}p {abs(v5 - v1) * 1e12:>7.1f}p")


if __name__ == "__main__":
    main()
