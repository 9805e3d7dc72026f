"""The balance bench on small extracted netlists."""

import pytest

from jonri import balance

CELL = """* cell, extracted by Magic
.subckt cell a b x y vss
X0 a x vss vss sg13_lv_nmos w=1u l=1u
Cw0 a vss 10f
Cw1 vss b 1.1e-14
Cw2 a x 2e-15
Cw3 y b 2.5f
Cw4 a b 0.5f
+
.ends
.subckt other a b
C0 a b 100f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_wiring_and_couplings_of_a_known_cell(tmp_path, capsys):
    path = write(tmp_path, CELL)
    assert balance.main(["--netlist", str(path), "--cell", "cell", "--pair", "ab=a,b",
                         "--coupling", "same=a:x,b:y"]) == 0
    got = figures(capsys)
    assert got["a_ff"] == pytest.approx(12.5)
    assert got["b_ff"] == pytest.approx(14.0)
    assert got["ab_diff_ff"] == pytest.approx(1.5)
    assert got["ab_pct"] == pytest.approx(100 * 1.5 / 13.25, abs=1e-3)
    assert got["a_x_ff"] == pytest.approx(2.0)
    assert got["b_y_ff"] == pytest.approx(2.5)
    assert got["same_diff_ff"] == pytest.approx(0.5)


def test_either_order_of_nets_and_of_the_pair(tmp_path, capsys):
    path = write(tmp_path, CELL)
    balance.main(["--netlist", str(path), "--cell", "cell", "--pair", "ab=a,b", "--coupling", "c=a:x,b:y"])
    forward = figures(capsys)
    balance.main(["--netlist", str(path), "--cell", "cell", "--pair", "ab=b,a", "--coupling", "c=y:b,x:a"])
    backward = figures(capsys)
    assert forward["ab_diff_ff"] == backward["ab_diff_ff"]
    assert forward["ab_pct"] == backward["ab_pct"]
    assert forward["c_diff_ff"] == backward["c_diff_ff"]
    assert backward["y_b_ff"] == pytest.approx(2.5)


def test_pieces_of_a_net_count_as_the_net(tmp_path):
    path = write(tmp_path, ".subckt cell a b\nC1 a__1 vss 1f\nC2 a__2 vss 2f\nC3 b vss 3f\n.ends\n")
    caps = balance.capacitors(path, "cell")
    assert balance.wiring(caps, "a") == pytest.approx(3e-15)


def test_missing_file_fails(tmp_path, capsys):
    assert balance.main(["--netlist", str(tmp_path / "none.spice"), "--cell", "cell", "--pair", "ab=a,b"]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [
    (CELL.replace("2.5f", "2.5x"), "not a capacitance"),
    (CELL.replace("Cw4 a b 0.5f", "Cw4 a b"), "too short"),
    (CELL.replace(".subckt cell", ".subckt elsewhere"), "no subcircuit"),
    (CELL.split(".ends")[0], "no .ends"),
    (CELL.replace("Cw3 y b", "Cw3 a b"), "net y"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, says):
    path = write(tmp_path, text)
    assert balance.main(["--netlist", str(path), "--cell", "cell", "--pair", "ab=a,b",
                         "--coupling", "c=a:x,b:y", "--pair", "xy=x,y"]) == 1
    assert says in capsys.readouterr().err


def test_no_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main(["--cell", "cell", "--pair", "ab=a,b"]) == 1


def test_a_pair_needs_two_nets():
    with pytest.raises(SystemExit):
        balance.main(["--netlist", "x", "--cell", "cell", "--pair", "ab=a"])
