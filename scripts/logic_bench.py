#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "rf16x16_tb.sv"
PARAMETERS = ROOT / "model" / "rf16x16_params_tt.svh"
SUMMARY = re.compile(r"^logic bench: (\d+) cycles, (\d+) checks, (\d+) failures$")
SHOWN = 20


class BenchError(Exception):
    pass


def summary(log):
    """Cycles, checks and failures from the bench's last line, which must be there exactly once."""
    found = [SUMMARY.match(line.strip()) for line in log.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} summary lines")
    cycles, checks, failures = (int(value) for value in found[0].groups())
    if cycles == 0 or checks == 0:
        raise BenchError(f"the bench ran {cycles} cycles and {checks} checks")
    if failures > checks:
        raise BenchError(f"{failures} failures in {checks} checks")
    return cycles, checks, failures


def sources():
    model = sorted((ROOT / "model").glob("*.sv"))
    if not model:
        raise BenchError("no model in model/")
    return [BENCH, *model, ROOT / "rtl" / "rf_ctrl.sv"]


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(PARAMETERS, work / "rf16x16_params.svh")
    image = work / "logic.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(work), "-o", str(image), *map(str, sources())]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog stopped with code {compiled.returncode}:\n{compiled.stderr.strip()}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "logic.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp stopped with code {simulated.returncode}:\n{simulated.stderr.strip()}")
    return simulated.stdout


def main():
    parser = argparse.ArgumentParser()
    default_work = pathlib.Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    parser.add_argument("--work", type=pathlib.Path, default=default_work)
    args = parser.parse_args()

    try:
        log = run(args.work.resolve())
        cycles, checks, failures = summary(log)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}")
        return 1

    # Bench messages carry no figure, so their equals signs are dropped.
    for line in [line for line in log.splitlines() if line.startswith("FAIL")][:SHOWN]:
        print(line.replace("=", " is "))
    print(f"{cycles} cycles and {checks} checks")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
