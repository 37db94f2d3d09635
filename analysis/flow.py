"""Flow command bench: adc_logic through the stock OpenROAD flow on sg13g2_stdcell."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = pathlib.Path("ihp-sg13g2") / "adc_logic" / "base"
CORNERS = ("slow", "fast")
POWER_CORNER = "typ"


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


# The router prints the count after each of its passes, so the last one stands.
def route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    return int(counts[-1])


def corner_slacks(report):
    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found = re.findall(rf"^{corner} {check} (-?\d+\.\d+)\s*$", report, re.MULTILINE)
            if len(found) != 1:
                raise FlowError(f"expected one {corner} {check} slack, found {len(found)}")
            slack = float(found[0])
            # An unconstrained check reads as a huge slack.
            if abs(slack) > 1e6:
                raise FlowError(f"{corner} {check} slack {slack} ns: no constrained path")
            slacks[corner, check] = slack
    return slacks


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def corner_power_uw(report, corner):
    section = re.search(rf"^Corner: {corner}\s*$(.*?)(?=^Corner: |^=====|\Z)", report,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError(f"no power report at corner {corner}")
    if "(Watts)" not in section.group(1):
        raise FlowError(f"power report at corner {corner} is not in watts")
    total = re.search(r"^Total(?:\s+\S+){3}\s+(\d\S*)\s", section.group(1), re.MULTILINE)
    if not total:
        raise FlowError(f"no total power at corner {corner}")
    try:
        return float(total.group(1)) * 1e6
    except ValueError:
        raise FlowError(f"total power {total.group(1)} at corner {corner} is not a number") from None


def require_derate(sdc):
    for side, value in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"^set_timing_derate -{side} (\d+\.\d+)\s*$", sdc, re.MULTILINE)
        if [float(text) for text in found] != [value]:
            raise FlowError(f"final SDC has no single {side} derate of {value}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # make runs in the run folder, because some tools write into their working folder.
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(
            ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
            cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow stopped with status {result.returncode}, see {log}\n{tail}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    run_flow(work)

    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    results = work / "results" / STAGES
    violations = route_violations(read(logs / "5_2_route.log"))
    require_derate(read(results / "6_final.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    power = corner_power_uw(read(reports / "6_finish.rpt"), POWER_CORNER)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"logic_power_uw = {power:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
