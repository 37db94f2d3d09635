"""ngspice runs of the project's decks at the corner that signoff hands a command bench."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STOP_MARKERS = ("failed!", "Error:", "ERROR", "Unable to open")
LOG_ERRORS = STOP_MARKERS + ("Timestep too small",)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SpiceError(RuntimeError):
    pass


def number(text):
    """A netlist number with its scale suffix, such as 1.52p, 0.60608m or 2meg."""
    match = NUMBER.match(text)
    if not match:
        raise SpiceError(f"unparsed number: {text!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def write_spiceinit(folder):
    pdk_root = os.environ["PDK_ROOT"]
    with open(folder / ".spiceinit", "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for name in OSDI:
            init.write(f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}\n")


def corner_deck(bench, parameters, includes=()):
    """A bench deck behind signoff's header and netlist, with the corner's values last.

    The netlist already holds every listed cell, so a deck's own includes of
    circuits/ are dropped."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pdk_root = os.environ["PDK_ROOT"]
    lines = (ROOT / bench).read_text().splitlines()
    body = [line for line in lines[1:]
            if line.strip().lower() != ".end" and not line.lower().startswith(".include circuits/")]
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {pdk_root}/{STANDARD_CELLS}",
                      *[f".include {path}" for path in includes],
                      *body, f".param {values}", ".end"]) + "\n"


def simulate(folder, deck_text, log_name="ngspice.log"):
    """Writes and runs one deck in its own folder, and returns ngspice's status and log."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(deck_text)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    return result.returncode, (folder / log_name).read_text(errors="replace")


def check_log(folder, returncode, text, markers=LOG_ERRORS):
    if returncode != 0:
        raise SpiceError(f"{folder.name}: ngspice exited with {returncode}")
    for marker in markers:
        if marker in text:
            raise SpiceError(f"{folder.name}: ngspice log has '{marker}'")


def run(folder, deck_text, log_name="ngspice.log"):
    """Runs one deck in its own folder and returns the log, failing on any error."""
    returncode, text = simulate(folder, deck_text, log_name)
    check_log(folder, returncode, text)
    return text


def printed_values(text, names):
    """Values that a deck prints as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"unparsed value: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"missing from the log: {', '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """wrdata writes a time column before every vector; the vectors come back by name."""
    import numpy as np

    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise SpiceError(f"{path.name}: expected {2 * len(columns)} columns")
    result = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    return result
