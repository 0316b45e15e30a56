import pytest

from hoimux import detector

print("detector tests: the trip point read from the deck and referred to duty")

LOG = "voff 0 cmp 1.1\nvoff -0.00375 cmp 0.0001\nsa_gate_max_v = 0.82\ntrip_mv = {}\n"


@pytest.mark.parametrize("trip, corner, expected", [
    (2.0, "typical", 0.256),
    (-2.0, "typical", -0.256),
    (2.5, "slow", 0.345),
    (-3.0, "fast", -0.366),
])
def test_trip_point_in_duty(trip, corner, expected):
    offset = detector.offset_pct(detector.trip_mv(LOG.format(trip)), corner)
    print(f"{trip:+} mV at {corner}: {offset:+.4f}%")
    assert offset == pytest.approx(expected, rel=1e-9)


def test_chain_slope_is_steeper_than_the_sine_stimulus():
    # A 0.4 V-peak sine moves its duty by 100/(pi*400) = 0.0796% per mV of shift at the null
    sine = 100 / (3.141592653589793 * 400)
    for corner in ("typical", "slow", "fast"):
        assert 1.4 < detector.chain_slope(corner) / sine < 1.8


def test_unmeasured_corner_fails():
    with pytest.raises(detector.DetectorError):
        detector.offset_pct(1.0, "slow_hot_low")
    with pytest.raises(detector.DetectorError):
        detector.chain_slope("")


@pytest.mark.parametrize("text", [
    "voff 0 cmp 1.1\ntrip point outside the bracket\n",
    LOG.format("nan"),
    LOG.format("1.2.3"),
    LOG.format(1.0) + "trip_mv = 1.5\n",
    "",
])
def test_missing_or_garbled_trip_point_fails(text):
    with pytest.raises(detector.DetectorError):
        detector.trip_mv(text)
