from pathlib import Path

from measure import wake_request

CASES = Path(__file__).parent / "cases" / "wake_request"


def test_codes_are_compared_per_draw(capsys):
    assert wake_request.main([str(CASES / "run")]) == 0
    out = capsys.readouterr().out
    assert "codes_differ = 1" in out
    assert "draws = 2" in out
    lines = [line for line in out.splitlines() if line.startswith("tt_temp_27_sample")]
    assert lines[0].split()[2:4] == ["33", "33"] and lines[0].endswith("same")
    assert lines[1].split()[2:4] == ["29", "30"] and lines[1].endswith("differ")


def test_a_stopped_draw_fails_and_is_named(capsys):
    assert wake_request.main([str(CASES / "run"), str(CASES / "stopped")]) == 1
    out = capsys.readouterr().out
    assert "draws = 2" in out
    assert "ss_temp_85_sample_3" in out and "Timestep too small" in out


def test_a_folder_without_draws_fails(tmp_path, capsys):
    assert wake_request.main([str(tmp_path)]) == 1
    assert "no mismatch draws" in capsys.readouterr().out
