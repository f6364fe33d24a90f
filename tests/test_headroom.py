import shutil
from pathlib import Path

import pytest

from measure import headroom

CASES = Path(__file__).parent / "cases" / "headroom"
RAWS = [CASES / "op_1.txt", CASES / "op_2.txt"]


def run(*arguments, log="run_solved.log"):
    return headroom.main(["--netlist", str(CASES / "net.spice"), "--raws", str(CASES / "op_*.txt"), "--count", "2",
                          "--log", str(CASES / log), *arguments])


def test_devices_are_flattened_as_ngspice_names_them():
    found = headroom.devices(CASES / "net.spice")
    assert found == [("xdut.xp.xq1", "a", "b", "xdut.xp.e"), ("xdut.xp.xq2", "c", "b", "xdut.xp.e"), ("xdut.xq3", "d", "0", "0")]


def test_worst_over_devices_and_points_in_either_order():
    for order in (RAWS, RAWS[::-1]):
        (vce, vce_at), _, (vbc, vbc_at) = headroom.worst(CASES / "net.spice", order)
        assert vce == pytest.approx(1.45)
        assert vce_at == "xdut.xp.xq2 in op_2.txt"
        assert vbc == pytest.approx(0.2)
        assert vbc_at == "xdut.xp.xq1 in op_2.txt"


def test_named_devices_are_kept_apart_in_either_order():
    for order in (RAWS, RAWS[::-1]):
        _, (named, named_at), (other, other_at) = headroom.worst(CASES / "net.spice", order, ["xdut.xp.xq1"])
        assert named == pytest.approx(0.2)
        assert named_at == "xdut.xp.xq1 in op_2.txt"
        assert other == pytest.approx(-0.3)
        assert other_at == "xdut.xp.xq2 in op_1.txt"


def test_a_device_that_does_not_conduct_is_left_out():
    (vce, _), _, _ = headroom.worst(CASES / "net.spice", [CASES / "op_1.txt"])
    assert vce == pytest.approx(1.3)  # xq3 has 2.5 V across it but no base drive


def test_main_prints_the_figures(capsys):
    assert run("--reverse", "xdut.xp.xq1") == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.4500" in printed
    assert "vbc_q1_max_v = 0.2000" in printed
    assert "vbc_max_v = -0.3000" in printed


def test_named_devices_that_are_absent_idle_or_alone_fail(capsys):
    assert run("--reverse", "xdut.xp.xq9") == 1
    assert run("--reverse", "xdut.xq3") == 1
    assert run("--reverse", "xdut.xp.xq1", "xdut.xp.xq2") == 1
    assert capsys.readouterr().err.count("error:") == 3


def test_an_unknown_subcircuit_fails(capsys):
    with pytest.raises(headroom.MeasureError, match="no subcircuit pair"):
        headroom.devices(CASES / "unknown.spice")
    assert headroom.main(["--netlist", str(CASES / "unknown.spice"), "--raws", str(CASES / "op_*.txt"), "--count", "2"]) == 1


def test_missing_count_or_garbled_files_fail(tmp_path, capsys):
    assert headroom.main(["--netlist", str(CASES / "net.spice"), "--raws", str(CASES / "op_*.txt"), "--count", "6"]) == 1
    shutil.copy(CASES / "net.spice", tmp_path / "net.spice")
    (tmp_path / "op_1.txt").write_text((CASES / "op_1.txt").read_text().replace("2.3", "two"))
    assert headroom.main(["--netlist", str(tmp_path / "net.spice"), "--raws", str(tmp_path / "op_*.txt"), "--count", "1"]) == 1
    (tmp_path / "op_1.txt").write_text((CASES / "op_1.txt").read_text().rsplit("\n", 2)[0])
    assert headroom.main(["--netlist", str(tmp_path / "net.spice"), "--raws", str(tmp_path / "op_*.txt"), "--count", "1"]) == 1
    assert headroom.main(["--netlist", str(tmp_path / "absent.spice"), "--raws", str(CASES / "op_1.txt"), "--count", "1"]) == 1
    assert capsys.readouterr().err.count("error:") == 4


def test_a_point_that_did_not_converge_fails(capsys):
    assert run(log="run_failed.log") == 1
    assert "did not converge" in capsys.readouterr().err


def test_fewer_solved_points_than_raws_fails(capsys):
    assert run(log="run_short.log") == 1
    assert "1 operating points solved, 2 expected" in capsys.readouterr().err


def test_a_missing_log_fails(capsys):
    assert run(log="absent.log") == 1
    assert "absent.log" in capsys.readouterr().err
