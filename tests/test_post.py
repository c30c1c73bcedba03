import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from biaspump import post

ROOT = Path(__file__).parent.parent


def _figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def _environment(run_dir, **settings):
    environment = {
        "SIGNOFF_DIR": str(run_dir),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_CORNER": "tt",
    }
    environment.update({f"SIGNOFF_{name.upper()}": value for name, value in settings.items()})
    return environment


BENCH_CURRENT = 1.7e-6  # the bench's buffers and sink reference, on their own source


def _bench_current(record):
    return np.full_like(record.time, BENCH_CURRENT)


@pytest.fixture
def regulation_dir(tmp_path, limit_cycle_record, write_raw):
    record = limit_cycle_record
    write_raw(
        tmp_path / "regulation.raw",
        {
            "time": record.time,
            "v(vbb)": record.vbb,
            "v(phase)": record.phase,
            "i(isupply)": record.isupply,
            "i(ibench)": _bench_current(record),
        },
    )
    return tmp_path


def _run(capsys, environment, bench):
    status = post.main([bench], environment)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# SPICE NUMBERS

@pytest.mark.parametrize(
    "text, value",
    [
        ("10u", 10e-6),
        ("25u", 25e-6),
        ("0", 0.0),
        ("1.8", 1.8),
        ("1.98", 1.98),
        ("2.5p", 2.5e-12),
        ("1meg", 1e6),
        ("1M", 1e-3),
        ("10uA", 10e-6),
        ("-1.2", -1.2),
        ("1e-5", 1e-5),
        (".5n", 0.5e-9),
    ],
)
def test_spice_number(text, value):
    assert post.parse_spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "u10", "1.2.3", "10 u"])
def test_spice_number_garbled(text):
    with pytest.raises(post.PostError):
        post.parse_spice_number(text)


# REGULATION

def test_regulation_figures(capsys, regulation_dir, limit_cycle_record):
    record = limit_cycle_record
    status, out, err = _run(capsys, _environment(regulation_dir, iload="10u"), "regulation")
    assert status == 0, err
    figures = _figures(out)

    stroke_current = record.strokes * record.stroke_charge / record.period
    supply_uw = 1.8 * (record.base_current + stroke_current) * 1e6
    assert list(figures) == [
        "vbb_mean",
        "ripple_mv",
        "strokes_per_burst",
        "cycle_us",
        "spur_mhz",
        "spur_dbv",
        "supply_uw",
        "output_uw",
        "efficiency_pct",
        "bench_supply_uw",
    ]
    assert figures["vbb_mean"] == pytest.approx(-1.2, abs=0.5e-3)
    assert figures["ripple_mv"] == pytest.approx(23.0, rel=0.01)
    assert figures["strokes_per_burst"] == 3
    assert figures["cycle_us"] == pytest.approx(1.37, rel=0.01)
    assert figures["spur_mhz"] == pytest.approx(1 / 1.37, rel=0.01)
    assert -44 < figures["spur_dbv"] < -41
    assert figures["supply_uw"] == pytest.approx(supply_uw, rel=1e-3)
    assert figures["output_uw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 12.0 / supply_uw, rel=1e-3)
    assert figures["bench_supply_uw"] == pytest.approx(1.8 * BENCH_CURRENT * 1e6, rel=1e-6)


def test_regulation_without_load(capsys, regulation_dir):
    status, out, err = _run(capsys, _environment(regulation_dir, iload="0"), "regulation")
    assert status == 0, err
    figures = _figures(out)
    assert figures["output_uw"] == 0
    assert figures["efficiency_pct"] == 0


def test_regulation_as_module(regulation_dir):
    result = subprocess.run(
        [sys.executable, "-m", "biaspump.post", "regulation"],
        cwd=ROOT,
        env=_environment(regulation_dir, iload="25u"),
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert _figures(result.stdout)["output_uw"] == pytest.approx(30.0, rel=1e-3)


# FAILED RUNS

def _garble(run_dir):
    path = run_dir / "regulation.raw"
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))


def _truncate(run_dir):
    path = run_dir / "regulation.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def _remove(run_dir):
    (run_dir / "regulation.raw").unlink()


@pytest.mark.parametrize("spoil", [_garble, _truncate, _remove])
def test_regulation_bad_raw_prints_no_figure(capsys, regulation_dir, spoil):
    spoil(regulation_dir)
    status, out, err = _run(capsys, _environment(regulation_dir, iload="10u"), "regulation")
    assert status != 0
    assert out == ""
    assert "regulation.raw" in err


def test_regulation_rejects_negative_supply_current(capsys, tmp_path, limit_cycle_record, write_raw):
    record = limit_cycle_record
    write_raw(
        tmp_path / "regulation.raw",
        {"time": record.time, "vbb": record.vbb, "phase": record.phase, "isupply": -record.isupply,
         "ibench": _bench_current(record)},
    )
    status, out, err = _run(capsys, _environment(tmp_path, iload="10u"), "regulation")
    assert status != 0
    assert out == ""
    assert "isupply" in err


def test_regulation_needs_bench_current(capsys, tmp_path, limit_cycle_record, write_raw):
    record = limit_cycle_record
    write_raw(
        tmp_path / "regulation.raw",
        {"time": record.time, "vbb": record.vbb, "phase": record.phase, "isupply": record.isupply},
    )
    status, out, err = _run(capsys, _environment(tmp_path, iload="10u"), "regulation")
    assert status != 0
    assert out == ""
    assert "no vector 'ibench'" in err


def test_regulation_needs_iload(capsys, regulation_dir):
    status, out, err = _run(capsys, _environment(regulation_dir), "regulation")
    assert status != 0
    assert out == ""
    assert "SIGNOFF_ILOAD" in err


def test_regulation_needs_strokes(capsys, tmp_path, limit_cycle_record, write_raw):
    record = limit_cycle_record
    write_raw(
        tmp_path / "regulation.raw",
        {"time": record.time, "vbb": record.vbb, "phase": 0 * record.phase, "isupply": record.isupply,
         "ibench": _bench_current(record)},
    )
    status, out, err = _run(capsys, _environment(tmp_path, iload="10u"), "regulation")
    assert status != 0
    assert out == ""
    assert "no strokes" in err


def test_unknown_bench(capsys, regulation_dir):
    status, out, err = _run(capsys, _environment(regulation_dir), "ripple")
    assert status == 2
    assert out == ""
    assert "usage" in err


# POWER

DETECTOR_CURRENT = 43e-6
MIRROR_CURRENT = 1e-6
CLOCK_SHARE = 0.4  # of each stroke's current peak, the rest is the pump stage's


def _power_vectors(record, sign=1.0):
    return {
        "time": record.time,
        "v(vbb)": record.vbb,
        "v(phase)": record.phase,
        "i(ipump)": sign * (1 - CLOCK_SHARE) * record.stroke_current,
        "i(idetector)": sign * np.full_like(record.time, DETECTOR_CURRENT),
        "i(iclock)": sign * (CLOCK_SHARE * record.stroke_current + record.base_current - DETECTOR_CURRENT
                             - MIRROR_CURRENT),
        "i(imirror)": sign * np.full_like(record.time, MIRROR_CURRENT),
        "i(ibench)": sign * _bench_current(record),
    }


@pytest.fixture
def power_dir(tmp_path, limit_cycle_record, write_raw):
    write_raw(tmp_path / "power.raw", _power_vectors(limit_cycle_record))
    return tmp_path


def test_power_figures(capsys, power_dir, limit_cycle_record):
    record = limit_cycle_record
    status, out, err = _run(capsys, _environment(power_dir, iload="10u"), "power")
    assert status == 0, err
    figures = _figures(out)

    stroke_uw = 1.8 * record.strokes * record.stroke_charge / record.period * 1e6
    assert list(figures) == [
        "pump_uw",
        "detector_uw",
        "clock_uw",
        "mirror_uw",
        "bench_uw",
        "generator_uw",
        "output_uw",
        "vbb_mean",
        "window_start_us",
        "window_stop_us",
        "cycles",
    ]
    assert figures["pump_uw"] == pytest.approx((1 - CLOCK_SHARE) * stroke_uw, rel=1e-3)
    assert figures["detector_uw"] == pytest.approx(1.8 * DETECTOR_CURRENT * 1e6, rel=1e-6)
    clock_uw = CLOCK_SHARE * stroke_uw + 1.8 * (record.base_current - DETECTOR_CURRENT - MIRROR_CURRENT) * 1e6
    assert figures["clock_uw"] == pytest.approx(clock_uw, rel=1e-3)
    assert figures["mirror_uw"] == pytest.approx(1.8 * MIRROR_CURRENT * 1e6, rel=1e-6)
    assert figures["bench_uw"] == pytest.approx(1.8 * BENCH_CURRENT * 1e6, rel=1e-6)
    assert figures["output_uw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vbb_mean"] == pytest.approx(-1.2, abs=0.5e-3)
    assert figures["window_start_us"] * 1e-6 == pytest.approx(record.window[0], abs=5e-9)
    assert figures["window_stop_us"] * 1e-6 == pytest.approx(record.window[1], abs=5e-9)
    assert figures["cycles"] == 6


def test_power_blocks_add_up_to_regulation_supply(capsys, power_dir, regulation_dir):
    status, out, err = _run(capsys, _environment(power_dir, iload="10u"), "power")
    assert status == 0, err
    blocks = _figures(out)
    status, out, err = _run(capsys, _environment(regulation_dir, iload="10u"), "regulation")
    assert status == 0, err
    whole = _figures(out)

    four = sum(blocks[f"{block}_uw"] for block in ("pump", "detector", "clock", "mirror"))
    assert blocks["generator_uw"] == pytest.approx(four, rel=1e-5)
    assert blocks["generator_uw"] == pytest.approx(whole["supply_uw"], rel=1e-5)
    assert blocks["output_uw"] == pytest.approx(whole["output_uw"], rel=1e-5)


def test_power_leaves_bench_out_of_generator(capsys, tmp_path, limit_cycle_record, write_raw):
    vectors = _power_vectors(limit_cycle_record)
    results = {}
    for name, scale in (("low", 1), ("high", 100)):
        run_dir = tmp_path / name
        run_dir.mkdir()
        write_raw(run_dir / "power.raw", {**vectors, "i(ibench)": scale * vectors["i(ibench)"]})
        status, out, err = _run(capsys, _environment(run_dir, iload="10u"), "power")
        assert status == 0, err
        results[name] = _figures(out)

    assert results["high"]["bench_uw"] == pytest.approx(100 * results["low"]["bench_uw"], rel=1e-5)
    assert results["high"]["generator_uw"] == results["low"]["generator_uw"]


def test_power_without_load(capsys, power_dir):
    status, out, err = _run(capsys, _environment(power_dir, iload="0"), "power")
    assert status == 0, err
    assert _figures(out)["output_uw"] == 0


def test_power_rejects_source_sign(capsys, tmp_path, limit_cycle_record, write_raw):
    write_raw(tmp_path / "power.raw", _power_vectors(limit_cycle_record, sign=-1.0))
    status, out, err = _run(capsys, _environment(tmp_path, iload="10u"), "power")
    assert status != 0
    assert out == ""
    assert "four blocks draw" in err


@pytest.mark.parametrize("block", ["pump", "detector", "clock", "mirror", "bench"])
def test_power_needs_every_source(capsys, tmp_path, limit_cycle_record, write_raw, block):
    vectors = _power_vectors(limit_cycle_record)
    del vectors[f"i(i{block})"]
    write_raw(tmp_path / "power.raw", vectors)
    status, out, err = _run(capsys, _environment(tmp_path, iload="10u"), "power")
    assert status != 0
    assert out == ""
    assert f"no vector 'i{block}'" in err


def test_power_needs_iload(capsys, power_dir):
    status, out, err = _run(capsys, _environment(power_dir), "power")
    assert status != 0
    assert out == ""
    assert "SIGNOFF_ILOAD" in err


def test_power_rejects_negative_iload(capsys, power_dir):
    status, out, err = _run(capsys, _environment(power_dir, iload="-10u"), "power")
    assert status != 0
    assert out == ""
    assert "negative" in err


def test_power_needs_strokes(capsys, tmp_path, limit_cycle_record, write_raw):
    vectors = _power_vectors(limit_cycle_record)
    vectors["v(phase)"] = 0 * vectors["v(phase)"]
    write_raw(tmp_path / "power.raw", vectors)
    status, out, err = _run(capsys, _environment(tmp_path, iload="10u"), "power")
    assert status != 0
    assert out == ""
    assert "no strokes" in err


# STARTUP

def _startup_record(tau=0.5e-6):
    time = np.linspace(0, 10e-6, 5001)
    en = np.clip((time - 0.2e-6) / 0.1e-6, 0, 1) * 1.8
    vbb = np.where(time < 0.3e-6, 0.0, -1.2 * (1 - np.exp(-(time - 0.3e-6) / tau)))
    return {"time": time, "v(en)": en, "v(vbb)": vbb}


def test_startup_figures(capsys, tmp_path, write_raw):
    write_raw(tmp_path / "startup.raw", _startup_record())
    status, out, err = _run(capsys, _environment(tmp_path), "startup")
    assert status == 0, err
    figures = _figures(out)

    # en passes vdd/2 at 0.25 us, vbb starts at 0.3 us and needs 3 time constants
    assert figures["settle_us"] == pytest.approx(0.05 + 0.5 * np.log(20), rel=0.01)
    assert figures["final_v"] == pytest.approx(-1.2, abs=1e-3)


def test_startup_without_enable(capsys, tmp_path, write_raw):
    record = _startup_record()
    record["v(en)"] = np.zeros_like(record["time"])
    write_raw(tmp_path / "startup.raw", record)
    status, out, err = _run(capsys, _environment(tmp_path), "startup")
    assert status != 0
    assert out == ""
    assert "en never rises" in err


def test_startup_still_moving(capsys, tmp_path, write_raw):
    write_raw(tmp_path / "startup.raw", _startup_record(tau=20e-6))
    status, out, err = _run(capsys, _environment(tmp_path), "startup")
    assert status != 0
    assert out == ""
