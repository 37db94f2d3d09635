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


def icarus(name, sources, folder, defines=()):
    """Compiles sources with the RTL in Icarus, runs them in folder and returns stdout."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *defines, *RTL, *sources],
                   cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, check=True,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.stdout


def run_bench(figure, sources, folder):
    stdout = icarus(figure, sources, folder)
    values = re.findall(rf"^{figure} = (\d+)$", stdout, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"{figure}: expected one summary line, found {len(values)}")
    for line in stdout.splitlines():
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
