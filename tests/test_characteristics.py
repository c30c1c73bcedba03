import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def characteristics(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "sweeps"))
    monkeypatch.chdir(ROOT)
    return importlib.import_module("characteristics")


def ripple_line(lines):
    return next(line for line in lines if line[0] == "Vbb ripple, peak to peak, at 20 uA load")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_typical_and_greatest_in_either_order(tmp_path, characteristics, order):
    records = [
        "ripple,tt iload=20u,26.9,mV,schematic",
        "ripple,ff_hot iload=20u,32.6,mV,schematic",
        "ripple,sf_cold iload=20u,23.1,mV,schematic",
    ]
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "\n".join(records[index] for index in order) + "\n")
    lines, missing, _ = characteristics.table(values)
    assert ripple_line(lines)[1:6] == ["23.1", "26.9", "32.6", "mV", "at most 60"]
    assert ripple_line(lines)[6] == "extracted core"
    assert "ripple" not in missing
    assert "vbb_mean" in missing


def test_model_and_schematic_rows_are_marked(tmp_path, characteristics):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "model_load_capacity,tt,60.7,uA,schematic\nclock_dead_time,tt,0.97,ns,schematic\n")
    lines, _, _ = characteristics.table(values)
    sources = {line[0].split()[0]: line[6] for line in lines}
    assert sources["Largest"] == "model"
    assert sources["Least"] == "schematic"


def test_missing_run_fails(tmp_path, characteristics, capsys):
    assert characteristics.main([str(tmp_path / "none.csv"), str(tmp_path / "out.rst")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, characteristics):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "ripple,tt iload=20u,about 27,mV,schematic\n")
    with pytest.raises(ValueError):
        characteristics.table(values)


def test_marked_row_has_its_note_below_the_table(tmp_path, characteristics):
    values = tmp_path / "values.csv"
    output = tmp_path / "out.rst"
    values.write_text(HEADER + "startup_time,tt,0.81,us,schematic\nripple,tt iload=20u,26.9,mV,schematic\n")
    assert characteristics.main([str(values), str(output)]) == 0
    text = output.read_text()
    startup = next(line for line in text.splitlines() if line.startswith("Start-up"))
    assert startup.startswith("Start-up from enable into 100 pF and 10 uA, to within 5% of final (note below the table)")
    table_end = text.rindex("=" * 10)
    assert text.index("lies short of the settled level") > table_end


def test_no_note_without_its_row(tmp_path, characteristics):
    values = tmp_path / "values.csv"
    output = tmp_path / "out.rst"
    values.write_text(HEADER + "ripple,tt iload=20u,26.9,mV,schematic\n")
    assert characteristics.main([str(values), str(output)]) == 0
    assert "settled level" not in output.read_text()
