# =============================================================================
# spice.py    Project decks run inside a command bench
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from .records import RecordError

ROOT = Path(__file__).resolve().parents[2]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
OPTIONS = ".option reltol=1e-4 method=gear"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set, so this command must run under signoff")
    return value


def defined_cells(netlist):
    """Names of the cells that the netlist already defines."""
    text = Path(netlist).read_text()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------

def inline(path, cells, seen=None):
    """Deck text with project includes inlined and the listed cells' own files dropped."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (Path(path).parent / match.group(1)).resolve()
        if not target.is_file():
            target = (ROOT / match.group(1)).resolve()
        if not target.is_file():
            raise RecordError(f"{path}: included file {match.group(1)} is missing")
        if target.stem in cells or target in seen:
            continue
        seen.add(target)
        lines.extend(inline(target, cells, seen).splitlines())
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    models = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_bench(deck, folder):
    """Run a project deck at this corner and sample; return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    body = inline(ROOT / deck, defined_cells(netlist))
    title, _, rest = body.partition("\n")
    text = f"{title}\n.include {header}\n.include {netlist}\n{OPTIONS}\n{rest}"
    (folder / "run.sp").write_text(text)
    write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise RecordError(f"{folder / 'run.log'}: {deck} failed: {first}")
    return log


def printed_figure(log, name, where):
    """A figure printed as 'name = number' exactly once."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{where}: '{name}' printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{where}: '{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{name} = {found[0]}' is not a finite number")
    return value
