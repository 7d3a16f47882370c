import pathlib

import pytest

import stress

CASES = pathlib.Path(__file__).parent / "cases"


def listing(name):
    return (CASES / name).read_text()


def test_three_devices_known_voltages():
    # x1 nmos d=2 g=1.5 s=0; x2 pmos d=0 g=1.5 s=3.3; x3 pmos d=2 g=0 s=3.3
    devices = stress.parse_show(listing("show_three.txt"))
    assert set(devices) == {"n.x1.nsg13_hv_nmos", "n.x2.nsg13_hv_pmos", "n.x3.nsg13_hv_pmos"}
    table = stress.worst(devices)
    assert table["vgs"] == (pytest.approx(3.3), "n.x3.nsg13_hv_pmos")
    assert table["vds"] == (pytest.approx(3.3), "n.x2.nsg13_hv_pmos")
    # gate to drain: x3 0 - 2 = 2.0, x2 1.5 - 0 = 1.5, x1 1.5 - 2 = 0.5
    assert table["vgd"] == (pytest.approx(2.0), "n.x3.nsg13_hv_pmos")


def test_resistors_are_not_devices():
    devices = stress.parse_show(listing("show_three.txt"))
    assert not any(name.startswith("n.xr1") for name in devices)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_found_in_both_orders(order):
    devices = dict(list({"a": {"vgs": 1.0, "vds": 3.5}, "b": {"vgs": 2.6, "vds": 0.5}}.items())[::order])
    table = stress.worst(devices)
    assert table["vgs"] == (2.6, "b")
    assert table["vds"] == (3.5, "a")
    assert table["vgd"] == (2.5, "a")


def test_missing_vds_fails():
    with pytest.raises(stress.ShowError, match="missing"):
        stress.parse_show(listing("show_no_vds.txt"))


def test_listing_without_mos_fails():
    with pytest.raises(stress.ShowError, match="no MOS"):
        stress.parse_show(" Vsource: Independent voltage source\n     device   v1\n")


def test_cli_prints_figures(tmp_path, capsys, monkeypatch):
    (tmp_path / "stress_a.txt").write_text(listing("show_three.txt"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress_*.txt"]) == 0
    out = capsys.readouterr().out
    assert "vgs_max_v = 3.3000" in out and "vgd_max_v = 2.0000" in out


def test_cli_without_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress_*.txt"]) == 2


def test_cli_empty_file_fails(tmp_path, monkeypatch):
    (tmp_path / "stress_a.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["stress_*.txt"]) == 2
