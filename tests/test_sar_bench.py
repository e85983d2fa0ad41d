# =============================================================================
# test_sar_bench.py    Register bench script on stand-in tools and real RTL
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "sar_bench.py"

GOOD_OUTPUT = {
    "sar_register_tb": ["summary failures 0 checks 100 conversions 10",
                        "sar_register_tb complete"],
    "sar_reset_tb":    ["summary reset_unknowns 0 checks 66 start_unknowns 22",
                        "sar_reset_tb complete"],
}

# Stand-ins use shell built-ins only, so PATH can hold nothing else. The fake
# vvp prints the file named after the bench's image, and exits with its status.
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then out=$2; fi
    shift
done
if [ -n "$FAKE_COMPILE_ERROR" ]; then
    echo "$FAKE_COMPILE_ERROR"
    exit 2
fi
: > "$out"
"""

FAKE_VVP = """#!/bin/sh
for arg; do image=$arg; done
name=${image##*/}
name=${name%.vvp}
while IFS= read -r line; do echo "$line"; done < "$FAKE_OUTPUT_DIR/$name.txt"
exit ${FAKE_STATUS:-0}
"""


def run_script(env, cwd):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=env, cwd=cwd)


def fake_env(tmp_path, outputs=None, **extra):
    """PATH holding only stand-in iverilog and vvp, with each bench's output."""
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = tools / name
        path.write_text(text)
        path.chmod(0o755)

    texts = tmp_path / "outputs"
    texts.mkdir()
    for name, lines in {**GOOD_OUTPUT, **(outputs or {})}.items():
        (texts / f"{name}.txt").write_text("".join(line + "\n" for line in lines))

    work = tmp_path / "work"
    work.mkdir()
    return {"PATH": str(tools), "SIGNOFF_DIR": str(work),
            "FAKE_OUTPUT_DIR": str(texts), **extra}


def figures(stdout):
    return dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE))


# -----------------------------------------------------------------------------
# Inputs that must stop the script
# -----------------------------------------------------------------------------

def test_good_output_is_reported(tmp_path):
    result = run_script(fake_env(tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "reset_unknowns": "0"}


def test_missing_iverilog(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_script({"PATH": str(empty), "SIGNOFF_DIR": str(tmp_path)}, tmp_path)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("outputs, message", [
    ({"sar_register_tb": ["sar_register_tb complete"]},
     "sar_register_tb printed no summary line"),
    ({"sar_register_tb": ["summary failures 3x checks 100 conversions 10",
                          "sar_register_tb complete"]},
     "cannot parse summary line 'summary failures 3x checks 100 conversions 10'"),
    ({"sar_reset_tb": ["summary reset_unknowns checks 66 start_unknowns 22",
                       "sar_reset_tb complete"]},
     "sar_reset_tb: cannot parse summary line"),
    ({"sar_register_tb": ["summary failures 0 checks 100 conversions 10",
                          "cycle limit of 49216 reached before the last conversion"]},
     "sar_register_tb stopped before its completion marker"),
    ({"sar_reset_tb": ["summary reset_unknowns 0 checks 66 start_unknowns 0",
                       "sar_reset_tb complete"]},
     "its flops did not start unknown"),
])
def test_bad_bench_output(tmp_path, outputs, message):
    result = run_script(fake_env(tmp_path, outputs), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_compile_error(tmp_path):
    env = fake_env(tmp_path, FAKE_COMPILE_ERROR="sar_register.sv:12: syntax error")
    result = run_script(env, tmp_path)
    assert result.returncode != 0
    assert "iverilog could not compile sar_register_tb" in result.stderr
    assert "syntax error" in result.stderr


def test_simulator_exit_status(tmp_path):
    result = run_script(fake_env(tmp_path, FAKE_STATUS="3"), tmp_path)
    assert result.returncode != 0
    assert "vvp exited with status 3 on sar_register_tb" in result.stderr


# -----------------------------------------------------------------------------
# Real benches on the real register
# -----------------------------------------------------------------------------

def test_register_passes(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = run_script(env, SCRIPT.parent.parent)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "reset_unknowns": "0"}, result.stderr
