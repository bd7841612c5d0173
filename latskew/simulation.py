# Block simulations for the command benches

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_FILES = sorted((ROOT / "model").glob("*.sv"))
DETECTOR = ROOT / "rtl" / "skew_detector.sv"


def deck_text(name, code, codes=None, tran=None, replace=None):
    """One of the bench decks, with the corner's header and cells, at channel B's code.

    tran replaces the deck's .tran line, and replace maps placeholders in the deck to their text.
    """
    lines = (BENCHES / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if codes is not None and line.startswith("set codes = ("):
            line = "set codes = ( " + " ".join(map(str, codes)) + " )"
        if tran is not None and line.startswith(".tran "):
            line = tran
        for placeholder, text in (replace or {}).items():
            line = line.replace(placeholder, text)
        body.append(re.sub(r"^\.include (\S+)", lambda match: f".include {(BENCHES / match[1]).resolve()}", line))
    header = [f"* {name} at code {code}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return "\n".join(header + body + [f".param code_b={code}", ".end", ""])


def simulate(name, folder, code=32, codes=None, tag="bench", tran=None, replace=None):
    """Run a deck in a folder of its own and return the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(name, code, codes, tran, replace)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"{name} keeps the placeholder {left[0]}")
    (folder / "run.sp").write_text(text)
    print(f"{tag}: {name} at code {code} in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^(error|.*\bfailed!|.*timestep too small)", text):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return folder


def run_logic(top, sources, parameters, folder, tag="bench"):
    """Compile a SystemVerilog top with its parameters in Icarus, run it, and return its output lines."""
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-P{top}.{name}={float(value)!r}" if isinstance(value, float) else f"-P{top}.{name}={int(value)}"
                 for name, value in parameters.items()]
    print(f"{tag}: {top} in {folder.name}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", "run.vvp", *overrides, *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise RuntimeError(f"iverilog failed for {top}: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", "run.vvp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"vvp failed for {top}; see {folder / 'run.log'}")
    return done.stdout.splitlines()
