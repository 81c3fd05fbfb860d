import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "scripts" / "seq_bench.py"
FAULT = ROOT / "tests" / "faults" / "seq_reset_63.patch"


def run_bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True, env=env)


def total_failures(result):
    last = result.stdout.splitlines()[-1] if result.stdout else ""
    match = re.fullmatch(r"failures = (\d+)", last)
    assert match, f"no failure count, stderr:\n{result.stderr}"
    return int(match.group(1))


def copy_tree(target):
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return target


# BENCH ON THE DESIGN

def test_present_rtl_passes(tmp_path):
    result = run_bench("--build", str(tmp_path / "build"))
    assert total_failures(result) == 0, result.stdout
    assert result.returncode == 0
    for bench in ["seq_tb", "reset_rtl", "reset_gates"]:
        assert f"{bench}_failures = 0" in result.stdout.splitlines()
    assert "release in the high phase:   BIAS_EN_L at edge 2, ACLK from edge 3" in result.stdout


def test_works_in_signoff_dir(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    work = tmp_path / "work"
    work.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run([sys.executable, "scripts/seq_bench.py"], cwd=tree, capture_output=True, text=True,
                            env=environment)
    assert total_failures(result) == 0, result.stdout + result.stderr
    assert (work / "synth/build/seq/nelka_seq_gl.v").is_file()
    assert not (tree / "build").exists()


def test_reset_count_of_63_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tree, check=True)
    assert "RESET_CLOCKS = 63" in (tree / "rtl/nelka_seq.sv").read_text()

    result = run_bench("--root", str(tree))
    assert total_failures(result) > 0
    assert result.returncode == 0
    assert "RST_L held for 63 ACLK clocks, not 64" in result.stdout


# The first cut cleared the RTL flops on PD itself. It raised DVALID one edge early after a release
# while CLK was high, and left the flops unknown with PD high from time zero.
def test_clear_without_delay_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    rtl = tree / "rtl/nelka_seq.sv"
    text = rtl.read_text()
    assert "`define NELKA_SEQ_CLEAR clear" in text
    rtl.write_text(text.replace("`define NELKA_SEQ_CLEAR clear", "`define NELKA_SEQ_CLEAR PD"))

    result = run_bench("--root", str(tree))
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert "release in the high phase: DVALID rises at edge 66, not 67" in result.stdout
    assert "reset_rtl_failures = 0" not in lines
    assert "FAIL at 1.000 ns, at the start in power-down" in result.stdout
    assert "reset_gates_failures = 0" in lines


# BAD SET-UP

def test_foreign_tree_fails(tmp_path):
    result = run_bench("--root", str(tmp_path))
    assert result.returncode == 2
    assert "is not a nelka-sigma tree" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_tool_fails(tmp_path):
    result = run_bench("--build", str(tmp_path / "build"), env={"PATH": str(tmp_path)})
    assert result.returncode == 2
    assert "not found on PATH" in result.stderr
