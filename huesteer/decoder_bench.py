#!/usr/bin/env python3
"""Self-checking decoder bench around the real-number model, and its reset test, in Icarus Verilog."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "decoder.sv", ROOT / "model" / "analog.sv", ROOT / "model" / "huesteer_model.sv",
           ROOT / "benches" / "decoder_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
DONE = "decoder_tb done"


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder_bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        sys.exit(f"{command[0]} could not be started: {error}")
    log.write(" ".join(str(part) for part in command) + "\n")
    log.write(result.stdout)
    log.write(result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def parse(text):
    if DONE not in text:
        sys.exit("decoder bench did not reach its end")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"{name} not found exactly once in the bench output")
        figures[name] = int(found[0])
    return figures


def main():
    folder = work_folder()
    image = folder / "decoder_tb.vvp"
    with open(folder / "decoder_bench.log", "w") as log:
        run(["iverilog", "-g2012", "-s", "decoder_tb", "-o", str(image), *map(str, SOURCES)], log)
        text = run(["vvp", "-n", str(image)], log)
    for name, value in parse(text).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
