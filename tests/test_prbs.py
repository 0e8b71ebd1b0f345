import pytest

from alfrin.prbs import main, nrz_points, prbs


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


def test_light_before_and_after_the_bits():
    # dark until the data starts, then steady light once it stops
    points = nrz_points([1, 1, 0], 2.5e-9, 0.0, 20e-6, 100e-12, 1e-6, before=0.0, after=10e-6)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-6 - 62.5e-12, 0.0))
    assert points[2] == pytest.approx((1e-6 + 62.5e-12, 20e-6))
    assert points[-2] == pytest.approx((1e-6 + 7.5e-9 - 62.5e-12, 0.0))
    assert points[-1] == pytest.approx((1e-6 + 7.5e-9 + 62.5e-12, 10e-6))
    # the light going dark after data: a last bit of zero needs no edge
    points = nrz_points([1, 0], 2.5e-9, 0.0, 20e-6, 100e-12, 2e-9, after=0.0)
    assert points[-1] == pytest.approx((4.5e-9 + 62.5e-12, 0.0))
    assert len(points) == 5


def test_register_start_known_answer():
    # a single one in the register reaches the tap at bit 6 after five shifts
    assert prbs(7, 8, seed=1) == [0, 0, 0, 0, 0, 1, 1, 0]
    assert prbs(7, 20, seed=0b1111111) == prbs(7, 20)


def test_register_start_is_a_later_point_of_the_sequence():
    bits = prbs(7, 40)
    state = sum(bits[9 - place] << place for place in range(7))
    assert prbs(7, 30, seed=state) == bits[10:]
    with pytest.raises(ValueError):
        prbs(7, 10, seed=1 << 7)


def read_points(path):
    lines = path.read_text().splitlines()
    return [float(field) for line in lines if line.startswith("+ ") and line != "+ )" for field in line[1:].split()]


def test_source_from_a_register_start(tmp_path):
    arguments = ["--name", "aggressor", "--order", "15", "--bits", "40", "--low", "0", "--high", "40e-6"]
    main([str(tmp_path / "hex.sp"), *arguments, "--seed", "0x3039"])
    main([str(tmp_path / "decimal.sp"), *arguments, "--seed", "12345"])
    main([str(tmp_path / "ones.sp"), *arguments])
    expected = nrz_points(prbs(15, 40, 12345), 2.5e-9, 0.0, 40e-6, 100e-12, 2e-9)
    assert read_points(tmp_path / "hex.sp") == pytest.approx([value for point in expected for value in point], rel=1e-6)
    assert (tmp_path / "decimal.sp").read_text() == (tmp_path / "hex.sp").read_text()
    assert read_points(tmp_path / "ones.sp") != read_points(tmp_path / "hex.sp")


@pytest.mark.parametrize("seed", ["0", "0x8000"])
def test_source_with_a_register_start_out_of_range_fails(tmp_path, seed):
    with pytest.raises(ValueError):
        main([str(tmp_path / "out.sp"), "--name", "light", "--order", "15", "--seed", seed])
    assert not (tmp_path / "out.sp").exists()


def test_garbled_register_start_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path / "out.sp"), "--name", "light", "--seed", "ones"])
