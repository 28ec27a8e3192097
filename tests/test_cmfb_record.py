"""Common-mode loop record script tests."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cmfb_record  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "xf_hot_lowv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
"""


def write_log(folder, margins, worst=None):
    folder.mkdir(parents=True)
    lines = ["Circuit: cmfb", "meas ac fu when mt=0 fall=1"]
    lines += [f"{name} = {value}" for name, value in margins.items()]
    worst = min(margins.values()) if worst is None else worst
    lines.append(f"pm_deg = {worst:.10e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def section(node_a_2m, node_b_1m):
    return {
        "pm_a1m_vcm0p_out0f": 70.0,
        "pm_a2m_vcm0p_out200f": node_a_2m,
        "pm_b1m_vcm2p_out0f": node_b_1m,
        "pm_b2m_vcm2p_out200f": 75.0,
    }


def run(tmp_path, runs):
    (tmp_path / "corners.toml").write_text(CONFIG)
    (tmp_path / "date").write_text("2026-01-01\n")
    output = tmp_path / "record.md"
    command = [sys.executable, str(ROOT / "scripts" / "cmfb_record.py"), "--config", str(tmp_path / "corners.toml"),
               "--section", "a.toml", "--cascade", "b.toml", "--date", str(tmp_path / "date"),
               "-o", str(output), "--runs", *runs]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, output


# Worst loop

@pytest.mark.parametrize("node_a_2m, node_b_1m, loop", [(55.0, 65.0, "node A, 2 MHz"), (65.0, 55.0, "node B, 1 MHz")])
def test_record_names_the_worst_loop_in_either_order(tmp_path, node_a_2m, node_b_1m, loop):
    write_log(tmp_path / "runs" / "spec" / "cmfb" / "tt_temp_-40.0_vdd_1.62", section(node_a_2m, node_b_1m))
    write_log(tmp_path / "runs" / "spec" / "cmfb" / "xf_hot_lowv", section(70.0, 71.0))
    result, output = run(tmp_path, [f"cmfb={tmp_path / 'runs'}"])
    assert result.returncode == 0
    text = output.read_text()
    assert f"| tt | tt | 1.62 | -40 | typical | 55.0 ({loop}," in text
    assert "| xf_hot_lowv | ff | 1.62 | 85 | low | 70.0 (node A, 1 MHz, vcm bare, outputs bare) |" in text


def test_record_fails_on_a_miss_but_writes_it(tmp_path):
    write_log(tmp_path / "runs" / "spec" / "cmfb" / "xf_hot_lowv", section(44.6, 70.0))
    result, output = run(tmp_path, [f"cmfb={tmp_path / 'runs'}"])
    assert result.returncode == 1
    assert "44.6 (node A, 2 MHz, vcm bare, outputs 0.2 pF)" in output.read_text()
    assert "1 figures are under the limit" in output.read_text()


def test_cascade_names_read_by_range():
    assert cmfb_record.describe("pm_2m_vcm2p_out200f") == "2 MHz, vcm 2 pF, outputs 0.2 pF"
    assert cmfb_record.describe("pm_b1m_vcm0p_out0f") == "node B, 1 MHz, vcm bare, outputs bare"


# Missing or garbled input

def test_missing_log_fails(tmp_path):
    (tmp_path / "runs" / "spec" / "cmfb" / "xf_hot_lowv").mkdir(parents=True)
    result, _ = run(tmp_path, [f"cmfb={tmp_path / 'runs'}"])
    assert result.returncode != 0
    assert "no log" in result.stderr


@pytest.mark.parametrize("garbled", ["nan?", "", "nan"])
def test_garbled_figure_fails(tmp_path, garbled):
    folder = tmp_path / "runs" / "spec" / "cmfb" / "xf_hot_lowv"
    write_log(folder, section(60.0, 70.0))
    log = folder / "run.log"
    log.write_text(log.read_text().replace("pm_a1m_vcm0p_out0f = 70.0", f"pm_a1m_vcm0p_out0f = {garbled}"))
    result, _ = run(tmp_path, [f"cmfb={tmp_path / 'runs'}"])
    assert result.returncode != 0
    assert "unreadable figure" in result.stderr


def test_worst_that_disagrees_with_its_loops_fails(tmp_path):
    write_log(tmp_path / "runs" / "spec" / "cmfb" / "xf_hot_lowv", section(60.0, 70.0), worst=65.0)
    result, _ = run(tmp_path, [f"cmfb={tmp_path / 'runs'}"])
    assert result.returncode != 0
    assert "prints pm_deg" in result.stderr


def test_bench_missing_at_a_crossing_fails(tmp_path):
    write_log(tmp_path / "a" / "spec" / "cmfb" / "xf_hot_lowv", section(60.0, 70.0))
    write_log(tmp_path / "a" / "spec" / "cmfb" / "tt_temp_85.0_vdd_1.98", section(60.0, 70.0))
    write_log(tmp_path / "b" / "spec" / "cmfb_a1" / "xf_hot_lowv", {"pm_2m_vcm0p_out0f": 66.0})
    result, _ = run(tmp_path, [f"cmfb={tmp_path / 'a'}", f"cmfb_a1={tmp_path / 'b'}"])
    assert result.returncode != 0
    assert "has no run of cmfb_a1" in result.stderr
