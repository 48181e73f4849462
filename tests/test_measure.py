# ----------------------------------------------------------------------------
# test_measure.py : crossings, delays, slews and charges
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pidra import measure

VDD = 1.8


def ramp(start, length, rising=True, stop=1e-9, points=2001):
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


def test_crossing_on_a_ramp():
    time, wave = ramp(100e-12, 200e-12)
    assert measure.crossing(time, wave, 0.9, "rise") == pytest.approx(200e-12, rel=1e-9)


def test_delay_and_transition_of_two_ramps():
    time, stimulus = ramp(100e-12, 100e-12)
    _, response = ramp(180e-12, 300e-12, rising=False)
    # 50% at 150 ps in, 330 ps out; 80% to 20% takes 0.6 of 300 ps
    assert measure.delay(time, stimulus, response, VDD, "rise", "fall") == pytest.approx(180e-12)
    assert measure.transition(time, response, VDD, "fall") == pytest.approx(180e-12)


def test_negative_delay_is_kept():
    time, stimulus = ramp(100e-12, 600e-12)
    _, response = ramp(150e-12, 100e-12, rising=False)
    assert measure.delay(time, stimulus, response, VDD, "rise", "fall") == pytest.approx(-200e-12)


def test_no_crossing_fails():
    time, wave = ramp(100e-12, 200e-12)
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        measure.crossing(time, wave, 0.9, "fall")
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.crossing(time, 0.4 * wave, 0.9, "rise")


def test_garbled_waveforms_fail():
    time, wave = ramp(100e-12, 200e-12)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.crossing(time, np.where(time > 5e-10, np.nan, wave), 0.9, "rise")
    with pytest.raises(measure.MeasureError, match="points against"):
        measure.crossing(time[:-1], wave, 0.9, "rise")
    with pytest.raises(measure.MeasureError, match="not increasing"):
        measure.crossing(time[::-1], wave, 0.9, "rise")
    with pytest.raises(measure.MeasureError, match="edge must be"):
        measure.crossing(time, wave, 0.9, "up")


def test_integral_interpolates_its_ends():
    time = np.linspace(0, 1e-9, 11)
    current = 2e-3 * time / 1e-9
    # integral of a line from 0.25 to 0.75 ns
    expected = 1e-3 * (0.75 ** 2 - 0.25 ** 2) * 1e-9
    assert measure.integral(time, current, 0.25e-9, 0.75e-9) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(time, current, 0.5e-9, 2e-9)


def test_settled_just_inside_and_just_past():
    time = np.linspace(0, 1e-9, 101)
    wave = np.full_like(time, 1.8)
    assert measure.settled(time, wave - 0.0359, 1.8, 0.036)
    assert not measure.settled(time, wave - 0.0361, 1.8, 0.036)


# ---------------------------------------------------------------- energy
def test_energy_of_a_square_pulse_less_static_power():
    # 2 mA for 100 ps from a 1.8 V supply is 360 fJ; 1 uW before the split at
    # 400 ps and 2 uW after it, over a window from 100 ps to 1 ns
    time = np.linspace(0, 1e-9, 10001)
    supply = np.where((time >= 300e-12) & (time < 400e-12), 2e-3, 0.0)
    value = measure.energy(time, supply, VDD, 100e-12, 400e-12, 1e-6, 2e-6)
    assert value == pytest.approx(360e-15 - 1e-6 * 300e-12 - 2e-6 * 600e-12, rel=1e-3)


@pytest.mark.parametrize("split", [50e-12, 1.1e-9])
def test_energy_split_outside_the_window_fails(split):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.energy(time, np.zeros_like(time), VDD, 100e-12, split, 0.0, 0.0)


# ---------------------------------------------------------------- disable
def _released(enabled, fall_start=200e-12, fall_length=100e-12):
    """Input rising through 50% at 150 ps; current falling linearly to 0."""
    time, stimulus = ramp(100e-12, 100e-12)
    share = 1 - np.clip((time - fall_start) / fall_length, 0, 1)
    return time, stimulus, enabled * share


@pytest.mark.parametrize("enabled", [2e-4, -2e-4])
def test_release_is_signed_by_the_enabled_current(enabled):
    # 10% is reached 90 ps into the fall, 80% to 20% takes 60 ps
    time, stimulus, current = _released(enabled)
    delay, fall_time, share = measure.release(time, stimulus, current, VDD, "rise", 20e-12, 0.1)
    assert delay == pytest.approx(290e-12 - 150e-12, rel=1e-6)
    assert fall_time == pytest.approx(60e-12, rel=1e-6)
    assert share[0] == pytest.approx(1.0)


def test_release_that_never_falls_fails():
    time, stimulus, current = _released(2e-4)
    held = np.maximum(current, 0.5 * 2e-4)
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        measure.release(time, stimulus, held, VDD, "rise", 20e-12, 0.1)


def test_release_with_no_enabled_current_fails():
    time, stimulus, current = _released(0.0)
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.release(time, stimulus, current, VDD, "rise", 20e-12, 0.1)


# ---------------------------------------------------------------- supply share of Rsbd
def test_supply_share_where_rsbd_conducts():
    volts = [0.0, 0.9, 1.8]
    extra = [10e-6, 2e-6, 0.0]
    resistor = [-10e-6, 4e-6, 9e-6]
    assert measure.supply_share(volts, extra, resistor, 1e-7) == pytest.approx([-1.0, 0.5, 0.0])


@pytest.mark.parametrize("order", [1, -1])
def test_supply_share_below_the_floor_takes_the_nearest_level(order):
    volts = [0.0, 0.6, 1.2, 1.8]
    extra = [5e-6, 0.0, 0.0, 3e-6][::order]
    resistor = [5e-6, 1e-9, 1e-9, -3e-6][::order]
    share = measure.supply_share(volts, extra, resistor, 1e-7)
    assert share == pytest.approx([1.0, 1.0, -1.0, -1.0][::order])


def test_supply_share_just_past_the_floor():
    share = measure.supply_share([0.0, 1.8], [1e-7, 2e-7], [1.0001e-7, 0.9999e-7], 1e-7)
    assert share == pytest.approx([0.9999, 0.9999])


def test_supply_share_with_no_conduction_is_zero():
    assert measure.supply_share([0.0, 1.8], [1e-9, 1e-9], [0.0, 0.0], 1e-7) == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("volts, extra, resistor, floor, message", [
    ([0.0, 1.8], [1e-6], [1e-6, 1e-6], 1e-7, "against"),
    ([0.0, 1.8], [np.nan, 1e-6], [1e-6, 1e-6], 1e-7, "not finite"),
    ([1.8, 0.0], [1e-6, 1e-6], [1e-6, 1e-6], 1e-7, "not increasing"),
    ([0.0, 1.8], [1e-6, 1e-6], [1e-6, 1e-6], 0.0, "not a positive current")])
def test_garbled_sweep_fails(volts, extra, resistor, floor, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.supply_share(volts, extra, resistor, floor)
