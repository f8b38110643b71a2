# ------------------------------------------------------------------------------
# test_fine_layout.py : wiring capacitance sums of the extracted fine unit
# ------------------------------------------------------------------------------
import pytest

from layout import fine_caps


def netlist(extra=""):
    lines = [".subckt dll_fine in out " + " ".join(fine_caps.CODE_LINES) + " vdd vss",
             "X0 f0 in f0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35"]
    lines += [f"Cc{unit} f{unit} vdd 1e-15" for unit in range(31)]
    lines += ["Cw0 in out 2e-15", "Cw1 in vss 3f", "Cw2 out vdd 0.5f", extra, ".ends dll_fine"]
    return "\n".join(lines)


def test_sums_both_ends_of_each_capacitor():
    totals = fine_caps.net_capacitance(netlist())
    assert totals["in"] == pytest.approx(5e-15)
    assert totals["out"] == pytest.approx(2.5e-15)
    assert totals["vss"] == pytest.approx(3e-15)
    assert totals["vdd"] == pytest.approx(31.5e-15)


def test_figures_in_femtofarads_with_code_extremes():
    result = fine_caps.figures(netlist("Cw3 f7 f9 0.25f\nCw4 f30 in 1e-16"))
    assert result["in_fF"] == pytest.approx(5.1)
    assert result["out_fF"] == pytest.approx(2.5)
    assert result["f7_fF"] == pytest.approx(1.25)
    assert result["code_max_fF"] == pytest.approx(1.25)
    assert result["code_min_fF"] == pytest.approx(1.0)


def test_extremes_do_not_depend_on_order():
    low_first = fine_caps.figures(netlist("Cw3 f1 vss 0.1f\nCw4 f2 vss 0.7f"))
    high_first = fine_caps.figures(netlist("Cw3 f1 vss 0.7f\nCw4 f2 vss 0.1f"))
    for result in (low_first, high_first):
        assert result["code_max_fF"] == pytest.approx(1.7)
        assert result["code_min_fF"] == pytest.approx(1.0)


def test_capacitor_on_one_net_adds_nothing():
    totals = fine_caps.net_capacitance(netlist("Cw3 out out 9f"))
    assert totals["out"] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("line", ["Cw3 in out", "Cw3 in out 2x", "Cw3 in out -1f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(fine_caps.CapsError):
        fine_caps.net_capacitance(netlist(line))


def test_missing_code_line_fails():
    text = netlist().replace("Cc13 f13 vdd 1e-15\n", "")
    with pytest.raises(fine_caps.CapsError, match="f13"):
        fine_caps.figures(text)


def test_netlist_without_capacitors_fails():
    with pytest.raises(fine_caps.CapsError):
        fine_caps.net_capacitance(".subckt dll_fine in out\n.ends dll_fine")


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert fine_caps.main([str(tmp_path / "none.spice")]) == 1
    assert "fine_caps" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "dll_fine.spice"
    path.write_text(netlist())
    assert fine_caps.main([str(path)]) == 0
    assert "in_fF = 5.000" in capsys.readouterr().out
