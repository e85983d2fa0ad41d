#!/usr/bin/env python3
# =============================================================================
# sar_bench.py    SAR register bench and reset test in Icarus
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
REGISTER   = ROOT / "rtl" / "sar_register.sv"
MAX_SHOWN  = 20
TAIL_LINES = 10

# name, source, summary pattern, completion marker
BENCHES = [
    ("sar_register_tb", ROOT / "rtl" / "sar_register_tb.sv",
     re.compile(r"summary failures (\d+) checks (\d+) conversions (\d+)"),
     "sar_register_tb complete"),
    ("sar_reset_tb", ROOT / "rtl" / "sar_reset_tb.sv",
     re.compile(r"summary reset_unknowns (\d+) checks (\d+) start_unknowns (\d+)"),
     "sar_reset_tb complete"),
]


class BenchError(Exception):
    """A bench that could not be built, run or read."""


def tail(text, count=TAIL_LINES):
    lines = [line for line in text.splitlines() if line.strip()]
    return "\n".join("    " + line for line in lines[-count:])


# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

def find_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH, so the register benches cannot run")


def build(name, source, work):
    for path in (source, REGISTER):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
               str(source), str(REGISTER)]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog could not compile {name} (exit {result.returncode}):\n"
                         + tail(result.stdout + result.stderr))
    if not image.is_file():
        raise BenchError(f"iverilog wrote no image for {name}")
    return image


def run(name, image, work):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=work)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode < 0:
        raise BenchError(f"vvp crashed on {name} (signal {-result.returncode}):\n"
                         + tail(output))
    if result.returncode != 0:
        raise BenchError(f"vvp exited with status {result.returncode} on {name}:\n"
                         + tail(output))
    return result.stdout


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def read_summary(name, output, pattern, marker):
    """The numbers of the bench's one summary line, after its completion marker is found."""
    lines = [line.strip() for line in output.splitlines()]
    if marker not in lines:
        raise BenchError(f"{name} stopped before its completion marker '{marker}':\n"
                         + tail(output))
    summaries = [line for line in lines if line.startswith("summary")]
    if not summaries:
        raise BenchError(f"{name} printed no summary line")
    if len(summaries) > 1:
        raise BenchError(f"{name} printed {len(summaries)} summary lines")
    match = pattern.fullmatch(summaries[0])
    if not match:
        raise BenchError(f"{name}: cannot parse summary line '{summaries[0]}'")
    return [int(group) for group in match.groups()]


def show_findings(output, prefix):
    found = [line for line in output.splitlines() if line.startswith(prefix)]
    for line in found[:MAX_SHOWN]:
        print(line, file=sys.stderr)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_bench")
    work.mkdir(parents=True, exist_ok=True)

    try:
        find_tools()
        outputs = {}
        for name, source, pattern, marker in BENCHES:
            image = build(name, source, work)
            output = run(name, image, work)
            outputs[name] = (output, read_summary(name, output, pattern, marker))

        output, (failures, checks, conversions) = outputs["sar_register_tb"]
        if checks == 0 or conversions == 0:
            raise BenchError("sar_register_tb checked nothing")
        show_findings(output, "FAIL")
        show_findings(output, "by check")

        output, (unknowns, reset_checks, start_unknowns) = outputs["sar_reset_tb"]
        if reset_checks == 0:
            raise BenchError("sar_reset_tb checked nothing")
        if start_unknowns == 0:
            raise BenchError("sar_reset_tb found no unknown output before the first "
                             "edge, so its flops did not start unknown")
        show_findings(output, "UNKNOWN")
    except BenchError as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
