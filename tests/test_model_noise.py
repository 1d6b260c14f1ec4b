"""Noise integration and the budget's transfer functions"""

import math

import numpy as np
import pytest

from model import loop as loop_model
from model import noise

GRID = np.logspace(3, 10, 141)


def test_integral_of_power_laws():
    print("integral of 1/f^2, flat and 1/f densities from 100 kHz to 100 MHz")
    assert noise.integrate(GRID, 1e-10 / GRID ** 2, 1e5, 1e8) == pytest.approx(1e-10 * (1e-5 - 1e-8), rel=1e-9)
    assert noise.integrate(GRID, 3e-20 * np.ones_like(GRID), 1e5, 1e8) == pytest.approx(3e-20 * (1e8 - 1e5), rel=1e-9)
    assert noise.integrate(GRID, 2e-12 / GRID, 1e5, 1e8) == pytest.approx(2e-12 * math.log(1000), rel=1e-9)


def test_jitter_of_a_flat_phase_noise():
    print("-120 dBc/Hz flat from 100 kHz to 100 MHz at 4 GHz gives 0.562 ps")
    phase = 2 * 10 ** (-120 / 10) * np.ones_like(GRID)
    timing = phase / (2 * math.pi * 4e9) ** 2
    expected = math.sqrt(2e-12 * (100e6 - 100e3)) / (2 * math.pi * 4e9)
    assert noise.rms_jitter(GRID, timing) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_jitter(GRID, timing) * 1e12 == pytest.approx(0.5624, abs=1e-3)


def test_figure_of_merit():
    print("1 ps at 10 mW is -230 dB")
    assert noise.figure_of_merit_db(1e-12, 10e-3) == pytest.approx(-230.0, abs=1e-9)
    with pytest.raises(ValueError):
        noise.figure_of_merit_db(0.0, 10e-3)


def test_white_and_flicker_fit():
    print("fit recovers 1e-24 A^2/Hz white and a 3 MHz corner")
    frequency = np.logspace(4, 9, 16)
    white, flicker = noise.white_and_flicker(frequency, 1e-24 + 3e-18 / frequency)
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_white_fit_with_no_flicker():
    print("a flat spectrum fits with no flicker")
    frequency = np.logspace(4, 9, 16)
    white, flicker = noise.white_and_flicker(frequency, 5e-24 * np.ones_like(frequency))
    assert white == pytest.approx(5e-24, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_ring_coefficients():
    print("ring coefficients: mean white rate, and the cycle average of ISF times flicker level")
    phases = np.arange(8) / 8
    isf = np.where(phases < 0.5, 2.0, -1.0)
    flicker = np.full(8, 4.0)
    white, one_over_f = noise.ring_timing_coefficients(np.arange(8.0), isf, flicker, nodes=8)
    assert white == pytest.approx(3.5)
    assert one_over_f == pytest.approx(8 * (0.5 * 2.0 * 2 + 0.5 * -1.0 * 2) ** 2)


def test_periodic_interpolation_wraps():
    print("interpolation between the last and the first phase wraps round the cycle")
    value = noise.periodic_interpolate([0.1, 0.5, 0.9], [0.0, 4.0, 2.0], [0.0, 0.95, 0.3])
    assert value == pytest.approx([1.0, 1.5, 2.0])


def test_oscillator_noise_outside_a_narrow_loop():
    print("a loop of about 1 kHz leaves the ring's 1/f^2 noise whole in the band")
    loop = loop_model.Loop(icp=1e-9, kvco=1e8, n=16, r=1e3, c1=1e-9, c2=1e-11)
    budget = noise.Budget(loop, 4e9, GRID)
    budget.oscillator_timing("ring", 1e-22, 0.0)
    expected = math.sqrt(1e-22 / (2 * math.pi) ** 2 * (1 / 1e5 - 1 / 1e8))
    total, shares = budget.jitter()
    assert total == pytest.approx(expected, rel=1e-3)
    assert shares["ring"] == pytest.approx(total)


def test_pump_noise_inside_the_loop():
    print("inside the loop, pump noise reads as S_i / (Icp fref)^2 of timing")
    loop = loop_model.Loop(icp=35e-6, kvco=3.5e9, n=16, r=3.45e3, c1=70e-12, c2=70e-12 / 30)
    budget = noise.Budget(loop, 4e9, GRID)
    budget.pump_current("pump", 1e-24 * np.ones_like(GRID))
    assert budget.sources["pump"][0] == pytest.approx(1e-24 / (35e-6 * 250e6) ** 2, rel=1e-3)


def test_rate_noise_matches_white_coefficient():
    print("a flat timing-rate density reads like the ring's white coefficient")
    loop = loop_model.Loop(icp=35e-6, kvco=3.5e9, n=16, r=3.45e3, c1=70e-12, c2=70e-12 / 30)
    budget = noise.Budget(loop, 4e9, GRID)
    budget.oscillator_rate("bias", 2e-15 * np.ones_like(GRID))
    budget.oscillator_timing("ring", 2e-15, 0.0)
    assert budget.sources["bias"] == pytest.approx(budget.sources["ring"], rel=1e-12)
    with pytest.raises(ValueError):
        budget.oscillator_rate("bad", np.ones(3))


def test_resistor_noise_at_low_frequency():
    print("below the loop, the filter resistor's noise is held off by the loop gain")
    loop = loop_model.Loop(icp=35e-6, kvco=3.5e9, n=16, r=3.45e3, c1=70e-12, c2=70e-12 / 30)
    budget = noise.Budget(loop, 4e9, GRID)
    budget.filter_resistor("resistor", 4 * noise.BOLTZMANN * 300 * 3.45e3 * np.ones_like(GRID))
    assert budget.sources["resistor"][0] < budget.sources["resistor"][np.searchsorted(GRID, 6e6)]


def test_output_edge_noise_is_flat():
    print("0.1 ps of white noise on every 4 GHz edge gives 0.1 ps x sqrt(2 x 99.9 MHz / 4 GHz)")
    loop = loop_model.Loop(icp=35e-6, kvco=3.5e9, n=16, r=3.45e3, c1=70e-12, c2=70e-12 / 30)
    budget = noise.Budget(loop, 4e9, GRID)
    budget.output_timing("buffer", 2 * (0.1e-12) ** 2 / 4e9 * np.ones_like(GRID))
    total, _ = budget.jitter()
    assert total == pytest.approx(0.1e-12 * math.sqrt(2 * 99.9e6 / 4e9), rel=1e-6)


def test_edge_timing_of_white_input_noise():
    print("white input noise 1e-16 V^2/Hz, 10 ps edges, 10 V/ns: 2 W (0.5 / 10 ps) / (slew^2 4 GHz)")
    frequency = np.logspace(6, 11, 26)
    density = noise.edge_timing(frequency, 1e-16 * np.ones_like(frequency), 1e10, 10e-12, 4e9, GRID)
    assert density == pytest.approx(2 * 1e-16 * 5e10 / (1e20 * 4e9) * np.ones_like(GRID), rel=1e-6)


def test_edge_timing_of_flicker_input_noise():
    print("1/f input noise reads as F / (f slew^2), with no folding")
    frequency = np.logspace(6, 11, 26)
    density = noise.edge_timing(frequency, 1e-9 / frequency, 1e10, 10e-12, 4e9, GRID)
    assert density == pytest.approx(1e-9 / (GRID * 1e20), rel=1e-6)
    with pytest.raises(ValueError):
        noise.edge_timing(frequency, 1e-9 / frequency, 0.0, 10e-12, 4e9, GRID)


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e9], [1.0, float("nan")]),
    ([1e9, 1e3], [1.0, 1.0]),
    ([1e3, 1e9], [1.0, -1.0]),
    ([1e3, 1e9, 1e10], [1.0, 1.0]),
])
def test_garbled_spectrum_fails(frequency, psd):
    print(f"spectrum {frequency} {psd} is refused")
    with pytest.raises(ValueError):
        noise.integrate(frequency, psd, 1e5, 1e8)


def test_band_outside_the_spectrum_fails():
    print("a spectrum that stops at 10 MHz cannot give jitter to 100 MHz")
    with pytest.raises(ValueError):
        noise.rms_jitter(np.logspace(3, 7, 20), np.ones(20))


def plot_with_devices(densities, total=None):
    """A noise plot as read from a raw file: per-device densities, one named source each"""
    frequency = np.array([1e4, 1e5, 1e6])
    vectors = {"frequency": frequency, "inoise_spectrum": np.ones(3)}
    for name, level in densities.items():
        vectors[f"onoise_{name}"] = np.full(3, level)
        vectors[f"onoise_{name}_thermal"] = np.full(3, level)
    if total is None:
        total = math.sqrt(sum(level ** 2 for level in densities.values()))
    vectors["onoise_spectrum"] = np.full(3, total)
    return vectors


def test_device_groups_add_in_power():
    print("3 and 4 nV in one group, 12 nV in another, named sources skipped")
    vectors = plot_with_devices({"n.xa.n1": 3e-9, "n.xa.n2": 4e-9, "r.xb.r1": 12e-9})
    groups = noise.device_groups(vectors, lambda element: element.split(".")[1])
    assert groups["xa"] == pytest.approx(np.full(3, 25e-18))
    assert groups["xb"] == pytest.approx(np.full(3, 144e-18))


def test_device_left_out_fails():
    print("device spectra that fall 10 % short of the total are refused")
    vectors = plot_with_devices({"n.xa.n1": 3e-9, "n.xa.n2": 4e-9}, total=5.5e-9)
    with pytest.raises(ValueError):
        noise.device_groups(vectors, lambda element: "all")


def test_plot_without_device_spectra_fails():
    print("a noise plot with only the total is refused")
    vectors = {"frequency": np.array([1e4, 1e5]), "onoise_spectrum": np.ones(2)}
    with pytest.raises(ValueError):
        noise.device_groups(vectors, lambda element: "all")


def test_unknown_device_fails():
    print("a device the grouping cannot place stops the count")

    def group_of(element):
        raise ValueError(f"no group for {element}")

    with pytest.raises(ValueError):
        noise.device_groups(plot_with_devices({"n.xa.n1": 1e-9}), group_of)
