import numpy as np
import pytest

from biaspump.model import ModelError, Parameters, figures, simulate

# A constant stroke charge of 1.6 pC into 100 pF is a 16 mV step. At 10 uA the well rises
# 0.1 mV/ns, 2 mV per period, so a pumping period lowers the sampled vbb by 14 mV.
BASE = dict(
    c_well=100e-12,
    v_low=-1.205,
    v_high=-1.195,
    t_sample=10.5e-9,
    t_react=0.0,
    t_stroke=1e-9,
    t_transfer=1e-9,
    lift=0.0,
    v_charge=(0.0, -1.2),
    q_charge=(1.6e-12, 1.6e-12),
    i_divider=0.0,
)
SLOPE = 0.1e-3 / 1e-9
STEP = 16e-3
PERIOD = 20e-9
LIFT_TIME = 10e-12


def parameters(**changes):
    return Parameters.from_mapping({**BASE, **changes})


def sawtooth_mean(peak, burst_period, strokes):
    # a line rising from peak, less one 16 mV step per stroke, each centred on its transfer
    drops = sum(burst_period - (k * PERIOD + LIFT_TIME + 0.5e-9) for k in range(strokes))
    return peak + SLOPE * burst_period / 2 - STEP * drops / burst_period


# WORKED BY HAND

def test_one_stroke_per_burst():
    # From -1.206 V the first sample (15.5 ns) reads -1.20445 V, and the sixth (115.5 ns)
    # -1.19445 V, above V_H. The 125 ns edge strokes at 126 ns from -1.1934 V, and the next
    # sample reads -1.20845 V, below V_L. Seven more samples bring vbb back to -1.19445 V.
    found = figures(parameters(), 10e-6)
    assert found.regulating
    assert found.strokes_per_burst == 1
    assert found.burst_period == pytest.approx(8 * PERIOD, rel=1e-9)
    assert found.ripple == pytest.approx(STEP - SLOPE * 1e-9, abs=1e-7)
    assert found.vbb_mean == pytest.approx(sawtooth_mean(-1.1934, 8 * PERIOD, 1), abs=1e-7)
    assert found.mean_error == pytest.approx(found.vbb_mean + 1.2, abs=1e-12)
    assert found.spur_frequency == pytest.approx(1 / (8 * PERIOD), rel=0.02)


def test_wide_hysteresis_takes_several_strokes():
    # V_H - V_L is 40 mV, so the load takes exactly 20 periods to lift vbb from V_L to V_H.
    # The first sample above V_H reads V_H + 0.55 mV (-1.17945 V), three strokes take the
    # sample 42 mV lower, below V_L, and 21 periods bring it back: 24 periods a burst.
    found = figures(parameters(v_low=-1.22, v_high=-1.18), 10e-6)
    assert found.strokes_per_burst == 3
    assert found.burst_period == pytest.approx(24 * PERIOD, rel=1e-9)
    assert found.ripple == pytest.approx(3 * STEP - SLOPE * (2 * PERIOD + 1e-9), abs=1e-7)
    assert found.vbb_mean == pytest.approx(sawtooth_mean(-1.1784, 24 * PERIOD, 3), abs=1e-7)


def test_sample_ahead_of_the_stroke_adds_one():
    # Sampled 0.5 ns after the edge, before that edge's stroke, the sample sees each stroke
    # a period late: the burst above gains a stroke and the cycle doubles.
    found = figures(parameters(t_sample=0.5e-9), 10e-6)
    assert found.strokes_per_burst == 2
    assert found.burst_period == pytest.approx(16 * PERIOD, rel=1e-9)
    assert found.ripple == pytest.approx(2 * STEP - SLOPE * (PERIOD + 1e-9), abs=1e-7)


def test_slow_preamplifier_adds_one():
    # A preamplifier that shows vbb 10 ns late makes the sample at 10.5 ns read vbb as it
    # was 0.5 ns after the edge, before the stroke, as in the case above.
    late = figures(parameters(t_react=10e-9), 10e-6)
    early = figures(parameters(t_sample=0.5e-9), 10e-6)
    assert late.strokes_per_burst == early.strokes_per_burst == 2
    assert late.burst_period == pytest.approx(early.burst_period, rel=1e-9)
    assert late.ripple == pytest.approx(early.ripple, abs=1e-9)


def test_preamplifier_slower_than_the_sample_reads_the_period_before():
    # With t_react 2 ns beyond t_sample the sample reads vbb 2 ns before this period's edge
    model = parameters(t_react=12.5e-9)
    record = simulate(model, 10e-6, bursts=3)
    edges = model.clock_phase + model.period * np.arange(len(record.samples))
    assert np.all(record.samples - model.t_react < edges)
    found = figures(model, 10e-6)
    assert found.regulating
    assert found.strokes_per_burst == 2


def test_preamplifier_faster_than_the_transfer_sees_the_whole_stroke():
    # The transfer ends 2.01 ns after the edge, so a 5 ns response still sees all of it
    assert figures(parameters(t_react=5e-9), 10e-6).strokes_per_burst == 1


@pytest.mark.parametrize(
    "t_react, message",
    [(-1e-9, "t_react must not be negative"), (20e-9, "t_react must be shorter than one clock period")],
)
def test_preamplifier_response_outside_the_sample(t_react, message):
    with pytest.raises(ModelError, match=message):
        parameters(t_react=t_react)


def test_heavy_load_takes_two_strokes():
    # At 40 uA vbb rises 8 mV a period, so a pumping period lowers the sample by 8 mV and
    # a resting one raises it by 8 mV. A sample above V_H but below -1.189 V is still above
    # V_L after one stroke and below it after two: two strokes and two rests, 80 ns a burst.
    found = figures(parameters(), 40e-6)
    assert found.regulating
    assert found.strokes_per_burst == 2
    assert found.burst_period == pytest.approx(4 * PERIOD, rel=1e-9)
    assert found.ripple == pytest.approx(2 * STEP - 0.4e-3 * (PERIOD + 1e-9) / 1e-9, abs=1e-7)


def test_sample_after_the_transfer_sees_the_whole_stroke():
    model = parameters(lift=2e-3)
    record = simulate(model, 10e-6, bursts=3)
    for turn_on in record.strokes:
        edge = turn_on - model.t_stroke
        before = np.interp(turn_on, record.time, record.vbb)
        sampled = np.interp(edge + model.t_sample, record.time, record.vbb)
        expected = before + SLOPE * (model.t_sample - model.t_stroke) - STEP
        assert sampled == pytest.approx(expected, abs=1e-9)


def test_sample_inside_the_transfer_sees_part_of_it():
    # The transfer runs from 1.01 ns to 5.01 ns after the edge, and a sample at 3.01 ns
    # sees the lift and half the 16 mV.
    model = parameters(t_transfer=4e-9, t_sample=3.01e-9, lift=2e-3)
    record = simulate(model, 10e-6, bursts=3)
    assert len(record.strokes)
    for turn_on in record.strokes:
        before = np.interp(turn_on, record.time, record.vbb)
        sampled = np.interp(turn_on - model.t_stroke + model.t_sample, record.time, record.vbb)
        expected = before + SLOPE * 2.01e-9 + 2e-3 - 0.5 * (STEP + 2e-3)
        assert sampled == pytest.approx(expected, abs=1e-9)


def test_thresholds_follow_the_decision():
    # Each sample compares with V_L while the held decision pumps and with V_H while it
    # rests, and a high decision strokes at the next edge.
    model = parameters(v_low=-1.22, v_high=-1.18, lift=2e-3, i_divider=1e-6)
    record = simulate(model, 7.3e-6, bursts=6)
    sampled = np.interp(record.samples, record.time, record.vbb)
    held = np.concatenate([[False], record.decisions[:-1]])
    expected = np.where(held, sampled > model.v_low, sampled > model.v_high)
    assert np.array_equal(record.decisions, expected)
    gated = record.samples[record.decisions] - model.t_sample + model.period + model.t_stroke
    assert len(gated) - len(record.strokes) in (0, 1)
    assert record.strokes == pytest.approx(gated[: len(record.strokes)], abs=1e-15)
    assert record.decisions.any() and not record.decisions.all()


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
    assert found.burst_period == pytest.approx(1.6e-12 / 1e-6, rel=1e-9)
    assert found.ripple == pytest.approx(STEP - 0.01e-3, abs=1e-7)


def test_load_beyond_the_pump():
    model = parameters(i_divider=1e-6)
    assert figures(model, 10e-6).capacity == pytest.approx(1.6e-12 / PERIOD - 1e-6)
    found = figures(model, 100e-6, bursts=4)
    assert not found.regulating


def test_strokes_and_samples_sit_on_the_clock():
    model = parameters()
    record = simulate(model, 10e-6, bursts=3)
    stroke_phase = (record.strokes - model.clock_phase - model.t_stroke) / model.period
    sample_phase = (record.samples - model.clock_phase - model.t_sample) / model.period
    assert stroke_phase == pytest.approx(stroke_phase.round(), abs=1e-9)
    assert sample_phase == pytest.approx(np.arange(len(record.samples)), abs=1e-9)


# BAD PARAMETERS

def test_negative_capacitance():
    with pytest.raises(ModelError, match="c_well must be positive"):
        parameters(c_well=-100e-12)


def test_thresholds_in_the_wrong_order():
    with pytest.raises(ModelError, match="wrong order"):
        parameters(v_low=-1.19, v_high=-1.21)


def test_missing_parameter():
    values = dict(BASE)
    del values["t_sample"]
    with pytest.raises(ModelError, match="missing parameter.*t_sample"):
        Parameters.from_mapping(values)


def test_continuous_comparator_parameters_refused():
    with pytest.raises(ModelError, match="unknown parameter.*t_off_floor.*t_on"):
        Parameters.from_mapping({**BASE, "t_on": 10e-9, "t_off_floor": 5e-9})


def test_not_a_number():
    with pytest.raises(ModelError, match="t_sample is not a finite number"):
        parameters(t_sample=float("nan"))


@pytest.mark.parametrize(
    "t_sample, message",
    [(0.0, "t_sample must be positive"), (20e-9, "t_sample must fall within one clock period")],
)
def test_sample_outside_the_period(t_sample, message):
    with pytest.raises(ModelError, match=message):
        parameters(t_sample=t_sample)


def test_transfer_beyond_the_period():
    with pytest.raises(ModelError, match="within one clock period"):
        parameters(t_stroke=10e-9, t_transfer=12e-9)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"c_well": (100e-12,)}, "c_well is not a finite number"),
        ({"t_stroke": True}, "t_stroke is not a finite number"),
        ({"t_sample": "10n"}, "t_sample is not a finite number"),
        ({"v_charge": -1.2}, "v_charge must hold two numbers"),
        ({"q_charge": [1e-12, 1e-12, 1e-12]}, "q_charge must hold two numbers"),
        ({"q_charge": [1e-12, None]}, "q_charge is not a finite number"),
        ({"v_charge": [-1.2, -1.2]}, "v_charge holds the same voltage twice"),
    ],
)
def test_malformed_parameter(changes, message):
    with pytest.raises(ModelError, match=message):
        parameters(**changes)


def test_parameters_not_a_mapping():
    with pytest.raises(ModelError, match="mapping of names to values, not list"):
        Parameters.from_mapping(list(BASE.items()))


def test_pump_without_charge_at_the_thresholds():
    found = figures(parameters(v_charge=(0.0, -1.2), q_charge=(1e-12, 0.0)), 1e-6, bursts=4)
    assert not found.regulating
    assert found.capacity < 0
    assert found.vbb_mean > -1.195


def test_negative_load():
    with pytest.raises(ModelError, match="iload"):
        figures(parameters(), -1e-6)


@pytest.mark.parametrize("start", [float("nan"), "low"])
def test_start_not_a_voltage(start):
    with pytest.raises(ModelError, match="start must be a well voltage"):
        simulate(parameters(), 10e-6, start=start)
