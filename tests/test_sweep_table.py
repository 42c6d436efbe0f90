import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tools", "sweep_table.py")


def run(*folders):
    return subprocess.run([sys.executable, SCRIPT, *folders], capture_output=True, text=True)


def test_one_row_a_run_in_load_order():
    out = run(os.path.join(CASES, "sweep"))
    assert out.returncode == 0, out.stderr
    rows = [line for line in out.stdout.splitlines() if line.startswith("| fast")]
    assert len(rows) == 2
    assert rows[0].startswith("| fast | 0.45 V | 1 | 5.32 | 30.06 | under two cycles in 10 us |")
    assert rows[1].startswith("| fast | 0.60 V | 20 |")
    assert rows[1].endswith("| 0 | 1 |")


def test_a_run_without_its_figures_fails():
    out = run(os.path.join(CASES, "sweep"), os.path.join(CASES, "sweep_missing"))
    assert out.returncode == 1
    assert "no post.log" in out.stderr


def test_no_sweep_folder_fails():
    out = run(os.path.join(CASES, "nowhere"))
    assert out.returncode == 1
