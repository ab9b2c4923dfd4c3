# -----------------------------------------------------------------------------
# test_versions.py   Simulator version check of the Makefile and CI
# -----------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "versions.sh")

REPORTS = {
    "ngspice": "******\n** ngspice-45 : Circuit level simulation program\n",
    "iverilog": "Icarus Verilog version 13.0 (stable) (v13_0)\n",
    "vvp": "Icarus Verilog runtime version 13.0 (stable) (v13_0)\n",
    "verilator": "Verilator 5.046 2026-02-28 rev conda-forge build 0\n",
}


def stand_ins(folder, **reports):
    """A PATH of shell utilities and tools that print the given reports."""
    os.makedirs(folder)
    for utility in ("sed", "sort", "head", "cat"):
        os.symlink(shutil.which(utility), os.path.join(folder, utility))
    for tool, report in {**REPORTS, **reports}.items():
        if report is None:
            continue
        path = os.path.join(folder, tool)
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\ncat <<'END'\n%sEND\n" % report)
        os.chmod(path, 0o755)
    return folder


def check(path):
    return subprocess.run([shutil.which("bash"), SCRIPT], capture_output=True, text=True,
                          env={"PATH": path}, timeout=60)


# known answers
def test_versions_run_with_pass(tmp_path):
    result = check(stand_ins(str(tmp_path / "bin")))
    assert result.returncode == 0, result.stderr
    assert "Verilator 5.046" in result.stdout
    assert "ngspice 45" in result.stdout


def test_newer_versions_pass(tmp_path):
    result = check(stand_ins(str(tmp_path / "bin"),
                             ngspice="** ngspice-46.1 : Circuit level simulation program\n",
                             verilator="Verilator 5.100 2027-01-01\n"))
    assert result.returncode == 0, result.stderr


OLDER = {
    "verilator": ({"verilator": "Verilator 5.032 2025-01-01 rev (Debian 5.032-1+b2)\n"},
                  ["Verilator 5.032 found", "5.046 or later needed"]),
    "icarus": ({"iverilog": "Icarus Verilog version 12.0 (stable) ()\n",
                "vvp": "Icarus Verilog runtime version 12.0 (stable) ()\n"},
               ["(iverilog) 12.0 found", "(vvp) 12.0 found", "13.0 or later needed"]),
    "ngspice": ({"ngspice": "** ngspice-44 : Circuit level simulation program\n"},
                ["ngspice 44 found", "45 or later needed"]),
}


@pytest.mark.parametrize("tool", sorted(OLDER))
def test_older_tool_named_with_both_versions(tmp_path, tool):
    reports, messages = OLDER[tool]
    result = check(stand_ins(str(tmp_path / "bin"), **reports))
    assert result.returncode == 1
    for message in messages:
        assert message in result.stderr


def test_compiler_and_runtime_must_agree(tmp_path):
    # a .vvp file runs only on the runtime of its own version
    result = check(stand_ins(str(tmp_path / "bin"),
                             vvp="Icarus Verilog runtime version 14.0 (devel)\n"))
    assert result.returncode == 1
    assert "iverilog 13.0 and vvp 14.0 differ" in result.stderr


# missing or garbled
def test_missing_tool_fails(tmp_path):
    result = check(stand_ins(str(tmp_path / "bin"), ngspice=None))
    assert result.returncode == 1
    assert "ngspice not found" in result.stderr


def test_unread_version_fails(tmp_path):
    result = check(stand_ins(str(tmp_path / "bin"), verilator="verilator: command failed\n"))
    assert result.returncode == 1
    assert "Verilator version not read" in result.stderr


@pytest.mark.parametrize("tool", ["verilator", "iverilog"])
def test_makefile_stops_on_an_older_tool(tmp_path, tool):
    report = {"verilator": "Verilator 5.032 2025-01-01\n",
              "iverilog": "Icarus Verilog version 12.0 (stable) ()\n"}[tool]
    folder = stand_ins(str(tmp_path / "bin"), **{tool: report})
    result = subprocess.run(["make", "-s", "-C", ROOT, "tools"], capture_output=True,
                            text=True, timeout=60,
                            env={"PATH": folder + os.pathsep + os.environ["PATH"]})
    assert result.returncode != 0
    assert "found" in result.stderr and "or later needed" in result.stderr
