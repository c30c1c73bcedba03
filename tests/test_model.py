import math

import pytest

from biaspump.model import ModelError, Parameters, figures, simulate

# Constant stroke charge of 1.6 pC into 100 pF is a 16 mV step. At 10 uA the well rises
# 0.1 mV/ns, so the net 15.9 mV that one stroke removes takes exactly eight clock periods.
BASE = dict(
    c_well=100e-12,
    v_low=-1.205,
    v_high=-1.195,
    t_on=0.0,
    t_off_floor=5e-9,
    off_product=0.0,
    t_stroke=1e-9,
    t_transfer=1e-9,
    lift=0.0,
    v_charge=(0.0, -1.2),
    q_charge=(1.6e-12, 1.6e-12),
    i_divider=0.0,
)


def parameters(**changes):
    return Parameters.from_mapping({**BASE, **changes})


# WORKED BY HAND

def test_one_stroke_per_burst():
    # From -1.206 V the well reaches V_H at 110 ns, the 125 ns edge takes the request and
    # the stroke starts at 126 ns, 1.6 mV above V_H. Every later burst repeats it.
    found = figures(parameters(), 10e-6)
    assert found.regulating
    assert found.strokes_per_burst == 1
    assert found.burst_period == pytest.approx(160e-9, rel=1e-6)
    assert found.ripple == pytest.approx(16e-3 - 0.1e-3, abs=1e-7)
    peak = -1.195 + 1.6e-3
    assert found.vbb_mean == pytest.approx(peak - 0.5 * 15.9e-3, abs=2e-6)
    assert found.mean_error == pytest.approx(found.vbb_mean + 1.2, abs=1e-12)
    assert found.spur_frequency == pytest.approx(1 / 160e-9, rel=0.02)


def test_delay_across_an_edge_adds_a_stroke():
    # The request falls 5 ns after the lower crossing, before the next edge, or 30 ns
    # after it, after that edge, which then starts a second stroke.
    short = figures(parameters(t_off_floor=5e-9), 10e-6)
    long = figures(parameters(t_off_floor=30e-9), 10e-6)
    assert short.strokes_per_burst == 1
    assert long.strokes_per_burst == 2
    assert long.ripple == pytest.approx(2 * 16e-3 - 0.1e-3 * 21e-9 / 1e-9, abs=1e-7)
    assert long.burst_period == pytest.approx(2 * 160e-9, rel=1e-6)


def test_overdrive_shortens_the_fall():
    model = parameters(t_off_floor=5e-9, off_product=10e-3 * 1e-9)
    assert model.t_off(10e-3) == pytest.approx(6e-9)
    assert model.t_off(1e-3) == pytest.approx(15e-9)
    assert math.isinf(model.t_off(0.0))


def test_lift_raises_the_peak_only():
    plain = figures(parameters(), 10e-6)
    lifted = figures(parameters(lift=3e-3), 10e-6)
    assert lifted.ripple == pytest.approx(plain.ripple + 3e-3, abs=1e-7)
    assert lifted.strokes_per_burst == 1


def test_stroke_charge_follows_the_well():
    model = parameters(v_charge=(0.0, -1.0), q_charge=(4e-12, 1e-12))
    assert model.charge(-1.0) == pytest.approx(1e-12)
    assert model.charge(-0.5) == pytest.approx(2.5e-12)
    assert model.charge(-1.2) == pytest.approx(0.4e-12)


# LOADS

def test_zero_load_leaves_the_divider():
    found = figures(parameters(i_divider=1e-6), 0.0)
    assert found.regulating
    assert found.strokes_per_burst == 1
    assert found.burst_period == pytest.approx(1.6e-12 / 1e-6, rel=1e-3)
    assert found.ripple == pytest.approx(16e-3 - 0.01e-3, abs=1e-7)


def test_load_beyond_the_pump():
    model = parameters(i_divider=1e-6)
    assert figures(model, 10e-6).capacity == pytest.approx(1.6e-12 / 20e-9 - 1e-6)
    found = figures(model, 100e-6, bursts=4)
    assert not found.regulating


def test_strokes_sit_on_the_clock():
    model = parameters()
    record = simulate(model, 10e-6, bursts=3)
    phase = (record.strokes - model.clock_phase - model.t_stroke) / model.period
    assert phase == pytest.approx(phase.round(), abs=1e-9)


# BAD PARAMETERS

def test_negative_capacitance():
    with pytest.raises(ModelError, match="c_well must be positive"):
        parameters(c_well=-100e-12)


def test_thresholds_in_the_wrong_order():
    with pytest.raises(ModelError, match="wrong order"):
        parameters(v_low=-1.19, v_high=-1.21)


def test_missing_parameter():
    values = dict(BASE)
    del values["lift"]
    with pytest.raises(ModelError, match="missing parameter.*lift"):
        Parameters.from_mapping(values)


def test_unknown_parameter():
    with pytest.raises(ModelError, match="unknown parameter.*c_load"):
        Parameters.from_mapping({**BASE, "c_load": 1e-12})


def test_not_a_number():
    with pytest.raises(ModelError, match="t_on is not a finite number"):
        parameters(t_on=float("nan"))


def test_transfer_beyond_the_period():
    with pytest.raises(ModelError, match="within one clock period"):
        parameters(t_stroke=10e-9, t_transfer=12e-9)


def test_pump_without_charge_at_the_thresholds():
    found = figures(parameters(v_charge=(0.0, -1.2), q_charge=(1e-12, 0.0)), 1e-6, bursts=4)
    assert not found.regulating
    assert found.capacity < 0
    assert found.vbb_mean > -1.195


def test_negative_load():
    with pytest.raises(ModelError, match="iload"):
        figures(parameters(), -1e-6)
