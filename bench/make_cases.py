"""Write the small committed waveforms of tests/cases/ with the project's own generators.

    python3 bench/make_cases.py
"""
from pathlib import Path

from ifstac.cases import plateau, rc_line, slow_tail, write_case

VDD = 1.2
OUT = Path(__file__).resolve().parent.parent / "tests" / "cases"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    t, v = rc_line(VDD, 120e-12, 2)
    # an RC-shaped clock edge whose last 15% creeps in: the RC line's own tail
    write_case(OUT / "clk_rc_tail.csv", t, v, "CLK rising through two RC sections, 120 ps in all (1.2 V)")
    t, v = slow_tail(VDD, 0.6, 400e-12)
    write_case(OUT / "clk_slow_tail.csv", t, v, "CLK: fast rise to 60% of 1.2 V, then a 400 ps exponential tail")
    t, v = plateau(VDD, 0.5, 150e-12)
    write_case(OUT / "clk_plateau.csv", t, v, "CLK: stops at 50% of 1.2 V for 150 ps, then completes")
    for p in sorted(OUT.glob("*.csv")):
        print(p, len(p.read_text().splitlines()), "lines")


if __name__ == "__main__":
    main()
