import json
from pathlib import Path

import pytest

from biaspump import model_bench
from biaspump.measure import MeasureError
from biaspump.model import Parameters, figures


def test_pump_deck_takes_the_well_voltage():
    body = model_bench.bench_body("pump", {"vstart": "-1.2"})
    assert ".param vstart=-1.2" in body
    assert ".param vstart=0" not in body
    assert "vbb_core.spice" not in body
    assert ".end" not in body.splitlines()


def test_detector_deck_for_the_model_holds_the_well():
    body = model_bench.bench_body("detector", {"full": "0"})
    assert ".param mode=0 vhold=-1.2 voffset=0 tstep=100n full=0" in body
    assert body.index("alterparam mode = 3") < body.index("alterparam mode = 1")
    assert body.index("alterparam tstep = 108.1n") < body.index("tran 0.5n 3200n")
    assert body.index("quit") < body.index("tran 0.5n 3200n")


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


def test_simulation_reads_measures_and_prints(tmp_path, empty_cells):
    body = (
        "vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 9.9n 20n)\nr1 clk 0 1k\n.control\ntran 0.1n 40n\n"
        "meas tran clk_rise when v(clk)=0.9 rise=1\nlet stroke_ns = clk_rise * 1e9\n"
        "let sample_ns = 10.6\nprint stroke_ns sample_ns\n.endc"
    )
    values = model_bench.simulate(tmp_path / "run", "deck", "timing deck", body, *empty_cells)
    assert values["clk_rise"] == pytest.approx(5.05e-9, rel=1e-3)
    assert values["stroke_ns"] == pytest.approx(5.05, rel=1e-3)
    assert values["sample_ns"] == pytest.approx(10.6)


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="loop: no value for upper_v"):
        model_bench.need({"lower_v": -1.197, "upper_v": float("nan")}, "loop", "lower_v", "upper_v")


# FIT TO THE BLOCKS

FIGURES = {
    "well": {"c_well_pf": 102.0},
    "pump_rest": {"stroke_v": 0.0, "stroke_pc": 2.0, "vbb_lift_mv": 4.0, "transfer_half_ns": 1.0},
    "pump_regulated": {"stroke_v": -1.2, "stroke_pc": 1.25, "vbb_lift_mv": 3.0, "transfer_half_ns": 1.5},
    "loop": {"lower_v": -1.212, "upper_v": -1.188, "stroke_ns": 5.5},
    "detector": {"ivref_ua": 1.02, "sample_ns": 10.6, "react_ns": 3.5},
}


def blocks(**changes):
    found = {name: dict(values) for name, values in FIGURES.items()}
    for bench, values in changes.items():
        found[bench].update(values)
    return found


def test_fit_takes_the_figures():
    values = model_bench.fit(**blocks())
    assert values["c_well"] == pytest.approx(102e-12)
    assert values["v_low"] == -1.212 and values["v_high"] == -1.188
    assert values["t_sample"] == pytest.approx(10.6e-9)
    assert values["t_react"] == pytest.approx(3.5e-9)
    assert values["t_stroke"] == pytest.approx(5.5e-9)
    assert values["i_divider"] == pytest.approx(1.02e-6)
    assert values["lift"] == pytest.approx(3e-3)
    assert values["v_charge"] == (0.0, -1.2)
    assert values["q_charge"] == pytest.approx((2.04e-12, 1.275e-12))

    # 12.5 mV step and 3 mV lift: the half-stroke point, 9.25 of 15.5 mV, comes 1.5 ns in
    assert values["t_transfer"] == pytest.approx(1.5e-9 * 15.5 / 9.25)
    model = Parameters.from_mapping(values)
    assert model.threshold(True) == -1.212 and model.threshold(False) == -1.188


def test_fitted_model_takes_two_strokes_at_10u():
    # A stroke moves about 12.5 mV and the load lifts the well 2.16 mV a period, so a pumping
    # period lowers the sample by about 10.3 mV. With 12 mV of hysteresis one stroke never
    # reaches V_L and two always do.
    values = model_bench.fit(**blocks(loop={"lower_v": -1.206, "upper_v": -1.194}))
    found = figures(Parameters.from_mapping(values), 10e-6)
    assert found.regulating
    assert found.strokes_per_burst == 2


@pytest.mark.parametrize(
    "bench, name",
    [
        ("well", "c_well_pf"),
        ("pump_rest", "stroke_pc"),
        ("pump_regulated", "transfer_half_ns"),
        ("loop", "lower_v"),
        ("loop", "upper_v"),
        ("loop", "stroke_ns"),
        ("detector", "ivref_ua"),
        ("detector", "sample_ns"),
        ("detector", "react_ns"),
    ],
)
def test_fit_without_a_figure_fails(bench, name):
    found = blocks()
    del found[bench][name]
    with pytest.raises(model_bench.BenchError, match=f"{bench.split('_')[0]}: no value for {name}"):
        model_bench.fit(**found)


def test_fit_with_a_non_finite_figure_fails():
    with pytest.raises(model_bench.BenchError, match="detector: no value for sample_ns"):
        model_bench.fit(**blocks(detector={"sample_ns": float("inf")}))


# COMMAND BENCH WITHOUT THE SIMULATOR

TRANSISTOR = {"10u": (26.0, 2.0, -1.201), "20u": (30.0, 2.5, -1.199)}


@pytest.fixture
def offline(tmp_path, monkeypatch):
    """main() with the block figures above in place of ngspice and given regulation records."""
    printed = blocks()
    records = dict(TRANSISTOR)

    def simulate(folder, name, title, body, header, netlist):
        if name == "regulation":
            assert f".param iload={folder.name.split('_')[1]}" in body
            return {}
        return printed[folder.name]

    def regulation(environ):
        label = environ["SIGNOFF_ILOAD"]
        assert environ["SIGNOFF_DIR"].endswith(f"regulation_{label}")
        if records[label] is None:
            raise MeasureError("1 burst(s) in the record, 3 are needed")
        ripple, strokes, mean = records[label]
        return [("vbb_mean", mean), ("ripple_mv", ripple), ("strokes_per_burst", strokes)]

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench.post, "regulation", regulation)
    environ = {
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": "header.spice",
        "SIGNOFF_NETLIST": "cells.spice",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_CORNER": "tt",
        "SPICE_USERINIT_DIR": str(tmp_path),
    }
    return environ, printed, records


def _printed(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


def test_agreement_at_both_loads(offline, capsys):
    environ, _, _ = offline
    assert model_bench.main(environ) == 0
    printed = _printed(capsys.readouterr().out)
    for label, (ripple, strokes, mean) in TRANSISTOR.items():
        names = dict(zip(("ripple", "strokes", "mean", "error", "signed"), model_bench.AGREEMENT[label]))
        signed = 100 * (printed[f"ripple_{label}_mv"] - ripple) / ripple
        assert printed[names["ripple"]] == ripple
        assert printed[names["strokes"]] == strokes
        assert printed[names["mean"]] == mean
        assert printed[names["signed"]] == pytest.approx(signed, rel=1e-5)
        assert printed[names["error"]] == pytest.approx(abs(signed), rel=1e-5)
    assert printed["ripple_mv"] == printed["ripple_20u_mv"]
    assert "ripple_error_pct" in printed and "ripple_error_10u_pct" in printed
    assert json.loads((Path(environ["SIGNOFF_DIR"]) / "parameters.json").read_text())["t_sample"] == pytest.approx(10.6e-9)


def test_record_without_limit_cycles_leaves_its_agreement_out(offline, capsys):
    environ, _, records = offline
    records["10u"] = None
    assert model_bench.main(environ) == 0
    captured = capsys.readouterr()
    printed = _printed(captured.out)
    assert "regulation record at 10u" in captured.err
    assert not any(name in printed for name in model_bench.AGREEMENT["10u"])
    assert "ripple_error_pct" in printed
    assert {"ripple_10u_mv", "strokes_10u", "vbb_mean_10u", "capacity_ua"} <= set(printed)


def test_missing_sample_instant_fails_the_bench(offline, capsys):
    environ, block_figures, _ = offline
    del block_figures["detector"]["sample_ns"]
    assert model_bench.main(environ) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "detector: no value for sample_ns" in captured.err


def test_sample_beyond_the_period_fails_the_bench(offline, capsys):
    environ, block_figures, _ = offline
    block_figures["detector"]["sample_ns"] = 21.0
    assert model_bench.main(environ) == 1
    assert "t_sample must fall within one clock period" in capsys.readouterr().err
