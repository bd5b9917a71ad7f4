"""Bench wall times from a sign-off run's logs"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import bench_times  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"
[[corner]]
name = "fast"
"""

CONFIG = """
include = "{limits}"
[[bench]]
name = "vco"
command = "x"
[[bench]]
name = "logic"
command = "y"
no_corners = "RTL"
"""


def setup(tmp_path, logs):
    limits = tmp_path / "l.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "c.toml"
    config.write_text(CONFIG.format(limits=limits))
    run = tmp_path / "run"
    for rel, text in logs.items():
        p = run / rel / "command.log"
        p.parent.mkdir(parents=True)
        p.write_text(text)
    return [str(config), str(run)]


GOOD = {
    "spec/vco/tt": "f = 1\nbench_wall_s = 180\n",
    "spec/vco/slow": "bench_wall_s = 240\n",
    "spec/vco/fast": "bench_wall_s = 120\n",
    "spec/logic/tt": "bench_wall_s = 60\n",
}


def test_known_sum(tmp_path, capsys):
    assert bench_times.main(setup(tmp_path, GOOD)) == 0
    out = capsys.readouterr().out
    assert re.search(r"vco\s+slow\s+4\.0 min", out)
    assert "sum of bench wall times: 10.0 bench-minutes (4 runs" in out


def test_fault_reruns_are_summed(tmp_path, capsys):
    logs = dict(GOOD)
    logs["faults/half_r/spec/vco/tt"] = "bench_wall_s = 300\n"
    assert bench_times.main(setup(tmp_path, logs)) == 0
    out = capsys.readouterr().out
    assert "faults/half_r" in out
    assert "sum of bench wall times: 15.0 bench-minutes (5 runs" in out


def test_missing_corner_fails(tmp_path, capsys):
    logs = {k: v for k, v in GOOD.items() if k != "spec/vco/fast"}
    assert bench_times.main(setup(tmp_path, logs)) == 1
    assert "vco fast: no command log" in capsys.readouterr().out


def test_missing_bench_fails(tmp_path, capsys):
    logs = {k: v for k, v in GOOD.items() if "logic" not in k}
    assert bench_times.main(setup(tmp_path, logs)) == 1
    assert "logic" in capsys.readouterr().out


def test_missing_garbled_or_doubled_figure_fails(tmp_path):
    for k, text in enumerate(("f = 1\n", "bench_wall_s = fast\n", "bench_wall_s = 1\nbench_wall_s = 2\n")):
        logs = dict(GOOD)
        logs["spec/vco/tt"] = text
        case = tmp_path / f"case{k}"
        case.mkdir()
        assert bench_times.main(setup(case, logs)) == 1


SAMPLED = LIMITS + """
[[spec]]
name = "spur"
figure = "vco.spur_dbc"
max = -42
samples = 3
corners = ["tt"]
"""


def test_mismatch_samples_are_summed_and_counted(tmp_path, capsys):
    logs = dict(GOOD)
    for seed in (1, 2, 3):
        logs[f"spec/vco/tt_sample_{seed}"] = "bench_wall_s = 60\n"
    args = setup(tmp_path, logs)
    (tmp_path / "l.limits.toml").write_text(SAMPLED)
    assert bench_times.main(args) == 0
    assert "sum of bench wall times: 13.0 bench-minutes (7 runs" in capsys.readouterr().out
    os.remove(os.path.join(args[1], "spec/vco/tt_sample_2/command.log"))
    assert bench_times.main(args) == 1
    assert "2 mismatch sample logs" in capsys.readouterr().out


def test_two_configurations_add_up(tmp_path, capsys):
    one = tmp_path / "one"
    two = tmp_path / "two"
    one.mkdir()
    two.mkdir()
    args = setup(one, GOOD) + setup(two, GOOD)
    assert bench_times.main(args) == 0
    assert "sum of bench wall times: 20.0 bench-minutes (8 runs" in capsys.readouterr().out
    assert bench_times.main(args[:3]) == 2
