"""The main job's progress lines (benches/loop_progress.py): the cycle each loop run reached."""

import loop_progress


def test_reached_reads_each_run(tmp_path):
    for name, text in (("spec/loop/tt/loop", "24\n"), ("spec/loop/ss/loop", "8")):
        d = tmp_path / name
        d.mkdir(parents=True)
        (d / "cosim_cycle.txt").write_text(text)
    assert loop_progress.reached(tmp_path) == {"spec/loop/ss/loop": 8, "spec/loop/tt/loop": 24}
    assert "spec/loop/tt/loop cycle 24 of at most 140" in loop_progress.line(tmp_path, 140, 3.0)


def test_half_written_file_is_left_out(tmp_path):
    (tmp_path / "cosim_cycle.txt").write_text("")
    assert loop_progress.reached(tmp_path) == {}
    assert "has not started" in loop_progress.line(tmp_path, 140, 1.0)
