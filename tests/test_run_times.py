import os

import pytest

from qosc.run_times import RunTimesError, bench_seconds, main


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_seconds_add_up_per_bench(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "quad" / "tt_hi_0", 1000.0, 1012.0)
    make_run(spec / "quad" / "tt_hi_1", 2000.0, 2030.0)
    make_run(spec / "tune" / "tt_hi_1_vctrl_0.25", 500.0, 505.0)
    assert bench_seconds(spec) == {"quad": (2, 42.0), "tune": (1, 5.0)}


def test_link_counts_by_its_own_time(tmp_path):
    target = tmp_path / "built.vvp"
    target.write_text("x\n")
    os.utime(target, (10.0, 10.0))
    folder = tmp_path / "spec" / "cosim" / "tt"
    make_run(folder, 1000.0, 1070.0)
    link = folder / "cosim1"
    link.symlink_to(target)
    os.utime(link, (1000.0, 1000.0), follow_symlinks=False)
    assert bench_seconds(tmp_path / "spec") == {"cosim": (1, 70.0)}


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "quad" / "tt_hi_0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x\n")
    with pytest.raises(RunTimesError, match="fewer than two files"):
        bench_seconds(tmp_path / "spec")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nowhere")]) == 1
    assert "is not a folder" in capsys.readouterr().err


def test_faults_are_listed_apart(tmp_path, capsys):
    run = tmp_path / "qosc"
    make_run(run / "spec" / "tune" / "tt", 0.0, 10.0)
    make_run(run / "faults" / "divider_gain" / "run" / "spec" / "tune" / "tt", 0.0, 3.0)
    assert main([str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["qosc spec tune: 1 runs, 10 s", "qosc fault divider_gain tune: 1 runs, 3 s"]
