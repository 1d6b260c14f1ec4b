"""Loop equations against closed forms"""

import math

import pytest

from model import loop as loop_model

ICP = 35e-6
KVCO = 3.5e9
N = 16
C1 = 70e-12


def second_order(zeta):
    """A loop whose C2 is too small to matter, with the damping asked for"""
    omega = math.sqrt(ICP * KVCO / (N * C1))
    resistor = 2 * zeta / (C1 * omega)
    return loop_model.Loop(icp=ICP, kvco=KVCO, n=N, r=resistor, c1=C1, c2=C1 * 1e-7), omega


def closed_form_bandwidth(omega, zeta):
    a = 1 + 2 * zeta ** 2
    return omega * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)


def closed_form_peaking(zeta):
    x2 = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    gain2 = (1 + 4 * zeta ** 2 * x2) / ((1 - x2) ** 2 + 4 * zeta ** 2 * x2)
    return 10 * math.log10(gain2)


@pytest.mark.parametrize("zeta", [0.5, 0.7, 1.5])
def test_second_order_bandwidth(zeta):
    loop, omega = second_order(zeta)
    expected = closed_form_bandwidth(omega, zeta)
    print(f"zeta {zeta}: bandwidth {loop_model.bandwidth_hz(loop) / 1e6:.4f} MHz, closed form {expected / 1e6:.4f} MHz")
    assert loop_model.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.7, 1.5])
def test_second_order_peaking(zeta):
    loop, _ = second_order(zeta)
    expected = closed_form_peaking(zeta)
    print(f"zeta {zeta}: peaking {loop_model.peaking_db(loop):.4f} dB, closed form {expected:.4f} dB")
    assert loop_model.peaking_db(loop) == pytest.approx(expected, rel=1e-3, abs=1e-4)


def test_natural_frequency_and_damping():
    print("natural frequency and damping of the loop without C2")
    loop, omega = second_order(0.8)
    found_omega, found_zeta = loop_model.natural_frequency(loop)
    assert found_omega == pytest.approx(omega, rel=1e-6)
    assert found_zeta == pytest.approx(0.8, rel=1e-6)


def test_ripple_capacitor_raises_peaking():
    print("C2 at C1/30 adds peaking and moves the bandwidth")
    plain = loop_model.Loop(icp=ICP, kvco=KVCO, n=N, r=3.45e3, c1=C1, c2=C1 * 1e-7)
    ripple = loop_model.Loop(icp=ICP, kvco=KVCO, n=N, r=3.45e3, c1=C1, c2=C1 / 30)
    assert loop_model.peaking_db(ripple) > loop_model.peaking_db(plain) + 0.1
    assert loop_model.bandwidth_hz(ripple) != pytest.approx(loop_model.bandwidth_hz(plain), rel=0.01)


def test_bandwidth_follows_pump_current():
    print("twice the pump current about doubles the bandwidth of a damped loop")
    base = loop_model.Loop(icp=ICP, kvco=KVCO, n=N, r=3.45e3, c1=C1, c2=C1 / 30)
    double = loop_model.Loop(icp=2 * ICP, kvco=KVCO, n=N, r=3.45e3, c1=C1, c2=C1 / 30)
    ratio = loop_model.bandwidth_hz(double) / loop_model.bandwidth_hz(base)
    assert 1.8 < ratio < 2.3


def test_open_loop_gain_at_one_frequency():
    print("open-loop gain against a hand calculation at 1 MHz")
    loop = loop_model.Loop(icp=ICP, kvco=KVCO, n=N, r=3.45e3, c1=C1, c2=C1 / 30)
    s = 2j * math.pi * 1e6
    series = C1 * (C1 / 30) / (C1 + C1 / 30)
    impedance = (1 + s * 3.45e3 * C1) / (s * (C1 + C1 / 30) * (1 + s * 3.45e3 * series))
    assert loop_model.open_loop(s, loop) == pytest.approx(ICP * KVCO * impedance / (N * s), rel=1e-12)


@pytest.mark.parametrize("field, value", [("icp", -35e-6), ("kvco", 0.0), ("r", float("nan")),
                                          ("c2", float("inf")), ("n", "16")])
def test_bad_parameter_fails(field, value):
    print(f"a loop with {field} = {value!r} is refused")
    values = dict(icp=ICP, kvco=KVCO, n=N, r=3.45e3, c1=C1, c2=C1 / 30)
    values[field] = value
    with pytest.raises(ValueError):
        loop_model.Loop(**values)
