import importlib
from pathlib import Path

import numpy as np
import pytest

from biaspump import post

ROOT = Path(__file__).parent.parent

LEAF = """** sch_path: /tmp/leaf.sch
**.subckt leaf vcc vss in en
*+ out
*.iopin vcc
XMupper mid in vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMlower out en mid vcc sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMpull out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XCboost vcc out sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
Cwire out vss 5f m=1
**.ends
.end
"""


@pytest.fixture
def sweeps(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "sweeps"))
    return importlib.import_module("meter"), importlib.import_module("charge")


# METERING

def test_meters_every_supply_terminal_but_bodies(sweeps):
    meter, _ = sweeps
    text, meters = meter.meter(LEAF, "leaf.spice")
    lines = text.splitlines()

    assert lines[0] == ".subckt leaf_metered vcc vss in en out"
    assert lines[-1] == ".ends"
    assert [(row["meter"], row["terminal"], row["net"]) for row in meters] == [
        ("vxmupper_s", "s", "out"),
        ("vxcboost_1", "1", "out"),
    ]
    assert "vxmupper_s vcc xmupper_s 0" in lines
    upper = next(line for line in lines if line.startswith("XMupper "))
    assert upper.startswith("XMupper mid in xmupper_s vcc sky130_fd_pr__pfet_01v8 ")
    assert "as='int((nf+2)/2) * W/nf * 0.29'" in upper
    assert any(line.startswith("XCboost xcboost_1 out ") for line in lines)
    assert "XMpull out in vss vss" in text


def test_writes_netlist_and_meter_table(tmp_path, sweeps):
    meter, _ = sweeps
    source = tmp_path / "leaf.spice"
    source.write_text(LEAF)
    assert meter.main([str(source), str(tmp_path / "out" / "leaf_metered.spice")]) == 0
    table = (tmp_path / "out" / "leaf_metered.csv").read_text().splitlines()
    assert table == ["meter,instance,terminal,net", "vxmupper_s,XMupper,s,out", "vxcboost_1,XCboost,1,out"]


def test_subcircuit_on_supply_fails(tmp_path, sweeps, capsys):
    meter, _ = sweeps
    source = tmp_path / "leaf.spice"
    source.write_text(LEAF.replace("Cwire out vss 5f m=1", "Xinner vcc out inner_cell"))
    assert meter.main([str(source), str(tmp_path / "leaf_metered.spice")]) == 1
    assert "Xinner is an instance of inner_cell on vcc" in capsys.readouterr().err
    assert not (tmp_path / "leaf_metered.spice").exists()


def test_supply_must_be_a_port(sweeps):
    meter, _ = sweeps
    with pytest.raises(meter.MeterError, match="no port vdd"):
        meter.meter(LEAF, "leaf.spice", supply="vdd")


# POST

def _pulse(time, start, charge):
    # a trapezoid 2.5 ns wide at the top, on grid points, so the trapezoid rule is exact
    return np.interp(time, [start, start + 0.5e-9, start + 2.5e-9, start + 3e-9], [0, 1, 1, 0]) * charge / 2.5e-9


def test_post_account_adds_up(tmp_path, monkeypatch, write_raw, capsys):
    time = np.round(np.arange(0, 110e-9 + 1e-12, 0.05e-9), 14)
    clock = np.interp(time % 20e-9, [0, 5e-9, 5.1e-9, 15e-9, 15.1e-9, 20e-9], [0, 0, 1.8, 1.8, 0, 0])
    phase = np.interp(time, [0, 66e-9, 66.1e-9, 73e-9, 73.1e-9, 110e-9], [0, 0, 1.8, 1.8, 0, 0])
    meters = {
        "i(v.xclock.vpullup_s)": _pulse(time, 67e-9, 2e-12),
        "i(v.xclock.vbuffer_s)": np.full_like(time, 1e-6),
        "i(v.xpump.vdrive_s)": _pulse(time, 66e-9, 0.5e-12),
    }
    body = _pulse(time, 68e-9, 10e-15)
    write_raw(tmp_path / "charge.raw", {
        "time": time,
        "v(clock)": clock,
        "v(phase)": phase,
        "i(isupply)": sum(meters.values()) + body,
        "i(ipumped)": _pulse(time, 67e-9, 1e-12),
        **meters,
    })
    tables = tmp_path / "build" / "charge"
    tables.mkdir(parents=True)
    (tables / "clock_driver_metered.csv").write_text(
        "meter,instance,terminal,net\nvpullup_s,XMpullup,s,phi_pump\nvbuffer_s,XMbuffer,s,clk_buf\n")
    (tables / "pump_stage_metered.csv").write_text("meter,instance,terminal,net\nvdrive_s,XMdrive,s,pass_drive\n")
    monkeypatch.chdir(tmp_path)

    assert post.main(["charge"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    figures = {name: float(value) for name, _, value in
               (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["stroke_start_ns"] == pytest.approx(65.05, abs=0.01)
    assert figures["idle_start_ns"] == pytest.approx(25.05, abs=0.01)
    assert figures["clock_phi_pump_stroke_fc"] == pytest.approx(2000, rel=1e-6)
    assert figures["clock_clk_buf_idle_fc"] == pytest.approx(20, rel=1e-6)
    assert figures["pump_pass_drive_stroke_fc"] == pytest.approx(500, rel=1e-6)
    assert figures["remainder_stroke_fc"] == pytest.approx(10, rel=1e-4)
    assert figures["total_stroke_fc"] == pytest.approx(figures["meters_stroke_fc"] + figures["remainder_stroke_fc"])
    assert figures["pumped_fc"] == pytest.approx(1000, rel=1e-6)
    assert figures["overhead_uw_per_ua"] == pytest.approx(1.8 * 1.51, rel=1e-5)
    assert figures["idle_uw"] == pytest.approx(1.8, rel=1e-4)


def test_post_stale_meter_table_fails(tmp_path, monkeypatch, write_raw, capsys):
    time = np.linspace(0, 110e-9, 2201)
    write_raw(tmp_path / "charge.raw", {
        "time": time,
        "v(clock)": np.interp(time % 20e-9, [0, 5e-9, 5.1e-9, 15e-9, 15.1e-9, 20e-9], [0, 0, 1.8, 1.8, 0, 0]),
        "v(phase)": np.interp(time, [0, 66e-9, 66.1e-9, 110e-9], [0, 0, 1.8, 1.8]),
        "i(isupply)": np.zeros_like(time),
        "i(ipumped)": np.zeros_like(time),
        "i(v.xclock.vrenamed_s)": np.zeros_like(time),
    })
    tables = tmp_path / "build" / "charge"
    tables.mkdir(parents=True)
    for cell in ("clock_driver", "pump_stage"):
        (tables / f"{cell}_metered.csv").write_text("meter,instance,terminal,net\nvold_s,XMold,s,out\n")
    monkeypatch.chdir(tmp_path)

    assert post.main(["charge"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "disagree on the meters" in capsys.readouterr().err


# TABLE

FIGURES = {
    "clock_phi_pump_stroke_fc": 1650.0, "clock_phi_pump_idle_fc": 0.0,
    "clock_clk_buf_stroke_fc": 36.0, "clock_clk_buf_idle_fc": 35.0,
    "pump_pass_drive_stroke_fc": 300.0, "pump_pass_drive_idle_fc": 0.02,
    "total_stroke_fc": 1988.0, "total_idle_fc": 35.0,
    "remainder_stroke_fc": 2.0, "remainder_idle_fc": -0.02,
    "pumped_fc": 1300.0, "ideal_uw_per_ua": 1.8, "overhead_uw_per_ua": 0.9036,
    "idle_uw": 3.15, "request_fc": 10.0, "tail_fc": 8.0,
}


def _run_folder(tmp_path, figures):
    folder = tmp_path / "spec" / "charge" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    config = tmp_path / "charge.toml"
    config.write_text('[[corner]]\nname = "tt"\n')
    return ["--config", str(config), str(tmp_path / "spec")]


def test_table_ranks_nets_by_stroke_charge(tmp_path, sweeps, capsys):
    _, charge = sweeps
    assert charge.main(_run_folder(tmp_path, FIGURES)) == 0
    out = capsys.readouterr().out
    rows = [line.split() for line in out.splitlines() if "/" in line.split(" ")[0] or line.startswith("Total")]
    assert [row[0] for row in rows] == [
        "clock_driver/phi_pump", "pump_stage/pass_drive", "clock_driver/clk_buf", "Total"]
    assert rows[0][1:] == ["1650.0", "0.0", "1650.0", "126.9"]
    assert rows[2][1:] == ["36.0", "35.0", "1.0", "0.1"]
    assert rows[3][1:] == ["1988.0", "35.0", "1953.0", "150.2"]
    remainder = next(line for line in out.splitlines() if line.startswith("wells and bodies (remainder)"))
    assert remainder.split()[-4:] == ["2.0", "0.0", "2.0", "0.2"]
    assert "Pumped charge per stroke 1300.0 fC" in out
    assert "overhead above it 0.90 uW/uA" in out


def test_table_of_failed_run_fails(tmp_path, sweeps, capsys):
    _, charge = sweeps
    figures = {name: value for name, value in FIGURES.items() if name != "pumped_fc"}
    assert charge.main(_run_folder(tmp_path, figures)) == 1
    assert "gave no pumped_fc: the run failed" in capsys.readouterr().err
