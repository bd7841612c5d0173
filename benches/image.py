#!/usr/bin/env python3
# Interleaving image after skew correction

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from latskew.delayline import CODES, pick_code, read_code_delays  # noqa: E402
from latskew.held import COLUMNS, PRINTED, figures  # noqa: E402
from latskew.waveform import printed_value, read_wrdata  # noqa: E402

BENCHES = Path(__file__).resolve().parent
CYCLES = 125
MIDDLE = 32


def deck_text(name, code, codes=None):
    """One of the bench decks, with the corner's header and cells, at channel B's code."""
    lines = (BENCHES / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if codes is not None and line.startswith("set codes = ("):
            line = "set codes = ( " + " ".join(map(str, codes)) + " )"
        body.append(re.sub(r"^\.include (\S+)", lambda match: f".include {(BENCHES / match[1]).resolve()}", line))
    header = [f"* {name} at code {code}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return "\n".join(header + body + [f".param code_b={code}", ".end", ""])


def simulate(name, code, folder, codes=None):
    """Run a deck in a folder of its own and return the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(name, code, codes))
    print(f"image: {name} at code {code} in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^(error|.*\bfailed!|.*timestep too small)", text):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return folder


def whole_circuit(code, folder):
    return figures(read_wrdata(simulate("function.sp", code, folder) / "held.txt", COLUMNS), CYCLES)


def sweep(folder):
    """delays_of for pick_code: one run of the sweep deck a batch of new codes, each in its own folder."""
    batches = []
    known = {}

    def delays_of(codes):
        wanted = [code for code in codes if code not in known]
        if wanted:
            batches.append(wanted)
            run = simulate("vdl.sp", MIDDLE, folder / f"vdl_{len(batches)}", wanted)
            known.update(read_code_delays(run / "delays.txt"))
        return {code: known[code] for code in codes if code in known}

    return delays_of


def skew_at_middle(folder):
    """Channel B's skew at codes 32 and 32, from the skew deck's held ramps."""
    return printed_value((simulate("skew.sp", MIDDLE, folder) / "run.log").read_text(errors="replace"), "skew_ps")


def local_step(delays_of, code):
    """The larger delay step next to a code, from the sweep deck."""
    codes = [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour < CODES]
    found = delays_of(codes)
    return max(abs(found[low] - found[low + 1]) for low in codes[:-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    delays_of = sweep(folder)
    before_ps = skew_at_middle(folder / "skew_32")
    print(f"image: skew at codes 32 and 32 is {before_ps:.4f} ps", flush=True)
    code, visited = pick_code(delays_of, before_ps * 1e-12, MIDDLE)
    print(f"image: visited codes {visited}, picked {code}", flush=True)
    after = whole_circuit(code, folder / f"whole_{code}")
    first_code, first_skew_ps = code, after["skew_ps"]

    # Correct once more from the whole-circuit run's own skew, as a loop on the held samples would
    # The skew deck's ramps through the common mode can miss the full-scale tone's skew by several
    # code steps, so a residual of more than one and a half steps moves the code again.
    step = local_step(delays_of, code)
    if abs(first_skew_ps) * 1e-12 > 1.5 * step:
        code, visited = pick_code(delays_of, first_skew_ps * 1e-12, first_code)
        print(f"image: residual {first_skew_ps:.4f} ps at code {first_code}, visited codes {visited}, picked {code}", flush=True)
        if code != first_code:
            after = whole_circuit(code, folder / f"whole_{code}")

    # Skew before correction, then the corrected run's figures with its residual skew
    print(f"skew_before_ps = {before_ps:.6g}")
    print(f"first_code = {first_code}")
    print(f"skew_first_ps = {first_skew_ps:.6g}")
    print(f"code = {code}")
    print(f"skew_after_ps = {after['skew_ps']:.6g}")
    for name in PRINTED:
        if name != "skew_ps":
            print(f"{name} = {after[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"image: {error}", file=sys.stderr)
        sys.exit(1)
