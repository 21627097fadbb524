import pytest

from harka import deck


def test_parameters_follow_includes(tmp_path):
    (tmp_path / "inner.spice").write_text(".param cout_main = 99f\n.param text = {a*2}\n")
    (tmp_path / "top.sp").write_text("title\n.include inner.spice\n.param t_dwell = 1.5n $ step\n.param f0=28e9\n")
    found = deck.parameters(tmp_path / "top.sp")
    assert found["cout_main"] == pytest.approx(99e-15)
    assert found["t_dwell"] == pytest.approx(1.5e-9)
    assert found["f0"] == pytest.approx(28e9)
    assert "text" not in found


def test_later_definition_wins(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.param vcc=0.85\n.param vcc=0.81\n")
    assert deck.parameters(tmp_path / "top.sp")["vcc"] == pytest.approx(0.81)


@pytest.mark.parametrize("text, value", [("2meg", 2e6), ("1.5n", 1.5e-9), ("-20", -20.0), ("3.3e-12", 3.3e-12)])
def test_numbers(text, value):
    assert deck.number(text) == pytest.approx(value)


def test_bad_number():
    with pytest.raises(ValueError):
        deck.number("vdd")


def test_netlist_names_extracted_cells_and_refuses_a_folder_without_headers(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench tran\n* path_1x, extracted by the project\n* path_1x\n.subckt path_1x a gnd\n.ends\n"
        "* base_feed\n.subckt base_feed a gnd\n.ends\n")
    assert deck.netlist(tmp_path) == "extracted layout of path_1x, schematics of the other cells"
    (tmp_path / "cells.spice").write_text("* base_feed\n.subckt base_feed a gnd\n.ends\n")
    assert deck.netlist(tmp_path) == "schematics of every cell"
    (tmp_path / "cells.spice").write_text(".subckt base_feed a gnd\n.ends\n")
    with pytest.raises(ValueError):
        deck.netlist(tmp_path)
