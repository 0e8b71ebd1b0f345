import pytest

from alfrin.prbs import nrz_points, prbs


def test_prbs7_is_maximal():
    bits = prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_prbs7_longest_run_is_seven_ones():
    text = "".join(map(str, prbs(7, 127) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs15_period():
    bits = prbs(15, 2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384


def test_bad_orders_and_seeds_fail():
    with pytest.raises(ValueError):
        prbs(9, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_nrz_edges_and_levels():
    points = nrz_points([1, 0], 2.5e-9, 0.0, 20e-6, 100e-12, 2e-9)
    assert points[0] == (0.0, 10e-6)
    # 10-90 % in 100 ps is a 125 ps linear ramp centred on the bit boundary
    assert points[1] == pytest.approx((2e-9 - 62.5e-12, 10e-6))
    assert points[2] == pytest.approx((2e-9 + 62.5e-12, 20e-6))
    assert points[4] == pytest.approx((4.5e-9 + 62.5e-12, 0.0))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    with pytest.raises(ValueError):
        nrz_points([1, 0], 100e-12, 0.0, 1.0, 100e-12, 0.0)
