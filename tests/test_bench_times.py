"""scripts/bench_times.py: each bench's wall time per corner from a signoff run's logs."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import bench_times  # noqa: E402

LOGS = {
    ("vco", "tt"): "f_low_ghz = 7.1\nvco_wall_s = 180\n",
    ("vco", "slow"): "vco_wall_s = 300\n",
    ("vco_drift", "tt"): "margin_min_steps = 0.3\ndrift_wall_s = 500\n",
    ("loop", "tt"): "settle_cycles = 10\nbench_wall_s = 600\nloop_wall_s = 480\n",
}


def write(tmp_path, logs):
    for (bench, corner), text in logs.items():
        d = tmp_path / "spec" / bench / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    return str(tmp_path)


def test_known_times_and_budget(tmp_path, capsys):
    assert bench_times.main(write(tmp_path, LOGS)) == 0
    out = capsys.readouterr().out
    assert "vco       tt      3.0 min" in out
    assert "vco       slow    5.0 min  (over the 4 min budget)" in out     # 300 s > 4 min
    assert "vco_drift tt      8.3 min" in out and "vco_drift tt      8.3 min  (" not in out
    assert "loop      tt     10.0 min, loop_wall_s 8.0 min" in out


def test_missing_figure_fails(tmp_path, capsys):
    logs = dict(LOGS)
    logs[("loop", "tt")] = "settle_cycles = 10\nbench_wall_s = 600\n"      # no loop_wall_s
    assert bench_times.main(write(tmp_path, logs)) == 1
    assert "no wall-time figure" in capsys.readouterr().out


def test_missing_bench_fails(tmp_path, capsys):
    logs = {k: v for k, v in LOGS.items() if k[0] != "vco_drift"}
    assert bench_times.main(write(tmp_path, logs)) == 1
    assert "vco_drift: no command logs" in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    logs = dict(LOGS)
    logs[("vco", "tt")] = "vco_wall_s = fast\n"
    assert bench_times.main(write(tmp_path, logs)) == 1
