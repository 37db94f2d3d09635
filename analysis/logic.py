"""Logic command bench: the self-checking bench and the reset test in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/adc_logic.sv", "rtl/conversion_control.sv", "rtl/decimator.sv"]
BENCHES = {
    "failures": ["model/modulator.sv", "tb/adc_logic_tb.sv"],
    "unknown_outputs": ["model/modulator.sv", "tb/adc_logic_reset_tb.sv"],
}


def run_bench(figure, sources, folder):
    image = folder / f"{figure}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *RTL, *sources],
                   cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, check=True,
                            capture_output=True, text=True)
    (folder / f"{figure}.log").write_text(result.stdout + result.stderr)
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"{figure}: expected one summary line, found {len(values)}")
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return int(values[0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for figure, sources in BENCHES.items():
        print(f"{figure} = {run_bench(figure, sources, folder)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (subprocess.CalledProcessError, RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
