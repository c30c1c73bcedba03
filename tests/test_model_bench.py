import pytest

from biaspump import model_bench


def test_pump_deck_takes_the_well_voltage():
    body = model_bench.bench_body("pump", {"vstart": "-1.2"})
    assert ".param vstart=-1.2" in body
    assert ".param vstart=0" not in body
    assert "vbb_core.spice" not in body
    assert ".end" not in body.splitlines()


def test_regulation_deck_holds_the_generator():
    body = model_bench.bench_body("regulation", {"iload": "20u"})
    assert body.startswith(".param iload=20u")
    assert ".subckt vbb_generator" in body
    assert ".include" not in body


def test_flat_names_follow_the_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt vbb_core vbb\nX0 x_detector_tap vbb r\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt vbb_core vbb\nx_detector vbb level_detector\n.ends\n")
    line = ".nodeset v(xcore.x_detector.tap)=0 v(xgen.x_core.x_pump.n3)=0"
    assert model_bench.flat_names(line, extracted) == (
        ".nodeset v(xcore.x_detector_tap)=0 v(xgen.x_core.x_pump_n3)=0"
    )
    assert model_bench.flat_names(line, schematic) == line


def test_missing_setting_fails(capsys):
    assert model_bench.main({"SIGNOFF_DIR": "."}) == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


@pytest.fixture
def empty_cells(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* nothing\n")
    netlist.write_text("* nothing\n")
    return header, netlist


@pytest.mark.parametrize("line", ["x1 a b no_such_cell", ".control\nno_such_step\n.endc"])
def test_failed_simulation_raises(tmp_path, empty_cells, line):
    body = f"v1 a 0 1\nr1 a 0 1k\n{line}\n.control\nop\nprint v(a)\n.endc"
    with pytest.raises(model_bench.BenchError, match="ngspice failed"):
        model_bench.simulate(tmp_path / "run", "deck", "failing deck", body, *empty_cells)


def test_simulation_reads_printed_figures(tmp_path, empty_cells):
    body = "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet answer_v = 1.25\nprint answer_v\n.endc"
    values = model_bench.simulate(tmp_path / "run", "deck", "printing deck", body, *empty_cells)
    assert values["answer_v"] == pytest.approx(1.25)


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="loop: no value for upper_v"):
        model_bench.need({"lower_v": -1.197, "upper_v": float("nan")}, "loop", "lower_v", "upper_v")
