import pytest

from vreftrim import tester


def test_replays_the_spiceinit_of_the_run(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("* written for the run\nset num_threads=1\n\noptran 1 0 1 1u 300u 0\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert tester.init_lines() == ["set num_threads=1", "optran 1 0 1 1u 300u 0"]


def test_a_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(tester.SimulationError, match="missing"):
        tester.init_lines()
