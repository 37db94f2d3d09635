"""Runs each block's shortest bench at the crossings of benches/crossings.toml."""

import concurrent.futures
import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CROSSINGS = {
    "cross_ss_cold_high": "ss, -40 C, vdda 3.6 V, vddd 1.08 V, wcs passives",
    "cross_ff_hot_low": "ff, 125 C, vdda 3.0 V, vddd 1.08 V, bcs passives",
    "cross_ff_hot_low_logic_high": "ff, 125 C, vdda 3.0 V, vddd 1.32 V, bcs passives",
    "cross_ss_best_passives": "ss, -40 C, vdda 3.0 V, vddd 1.08 V, bcs passives",
    "cross_ff_worst_passives": "ff, -40 C, vdda 3.6 V, vddd 1.32 V, wcs passives",
}
BENCHES = ["ota_ac", "integrator_loop", "comparator", "sampler_dac", "clock_generator"]
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"


def run(corner, bench):
    folder = OUT / f"{corner}.{bench}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.{bench}.log").write_text(result.stdout + result.stderr)
    rows = [line[4:].strip() for line in result.stdout.splitlines() if line.startswith("row ")]
    if result.returncode != 0 or not rows:
        rows.append(f"the run failed (exit {result.returncode}), see build/crossings/{corner}.{bench}.log")
    return corner, bench, rows


def describe_run():
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    return commit, datetime.date.today().isoformat()


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, bench) for corner in CROSSINGS for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    commit, day = describe_run()
    missed = 0
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench at the crossings of the specification's ranges that",
             "no locked corner covers, judged against the same rows as at the locked corners.",
             f"Made by ``make crossings`` (analysis/crossings.py) on commit {commit}, {day}.",
             "Each line says whether the bench ran on the schematic or on the extraction.", ""]
    for corner, about in CROSSINGS.items():
        lines += [corner, "-" * len(corner), "", about, ""]
        for _, bench, rows in (result for result in results if result[0] == corner):
            lines.append(f"``{bench}``")
            for row in rows:
                lines.append(f"   - {row}")
                missed += "missed" in row or "failed" in row
            lines.append("")
    TABLE.write_text("\n".join(lines))
    print(f"crossings: {len(jobs)} runs, {missed} rows missed or failed, table in {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
