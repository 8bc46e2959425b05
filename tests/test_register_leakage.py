"""Liberty leakage sum of the routed register."""

import pytest

from gruref import register_leakage as leakage

LIBERTY = """library (tiny) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell ("sg13g2_inv_1") {
    cell_leakage_power : 120;
  }
  cell ("sg13g2_dfrbpq_1") {
    cell_leakage_power : 600;
  }
}
"""

NETLIST = """module reg (a, y);
 sg13g2_inv_1 _1_ (.A(a), .Y(n));
 sg13g2_inv_1 _2_ (.A(n), .Y(y));
 sg13g2_dfrbpq_1 _3_ (.CLK(c), .D(n), .Q(q), .RESET_B(r));
endmodule
"""


def test_counts_and_leakage(tmp_path):
    (tmp_path / "tiny.lib").write_text(LIBERTY)
    (tmp_path / "reg.v").write_text(NETLIST)
    counts = leakage.cell_counts(tmp_path / "reg.v")
    assert counts == {"sg13g2_inv_1": 2, "sg13g2_dfrbpq_1": 1}
    power, voltage, temperature = leakage.liberty_leakage(tmp_path / "tiny.lib")
    assert (voltage, temperature) == (1.2, 25.0)
    assert power["sg13g2_dfrbpq_1"] == pytest.approx(600e-12)


def test_missing_cell_fails(tmp_path, capsys):
    (tmp_path / "tiny.lib").write_text(LIBERTY.replace('cell ("sg13g2_inv_1")', 'cell ("sg13g2_inv_2")'))
    (tmp_path / "reg.v").write_text(NETLIST)
    assert leakage.main([str(tmp_path / "reg.v"), str(tmp_path / "tiny.lib")]) == 1
    assert "no leakage for sg13g2_inv_1" in capsys.readouterr().err


def test_empty_netlist_fails(tmp_path):
    (tmp_path / "reg.v").write_text("module reg; endmodule\n")
    with pytest.raises(ValueError, match="no kit cells"):
        leakage.cell_counts(tmp_path / "reg.v")
