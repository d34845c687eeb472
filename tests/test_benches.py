import math

import pytest

from bench.system import bisect_stored
from bench.trim import (BITS, CHANNELS, FIT_CODE, failed_channels, fitted_curvature, parse_channels,
                        summed_table, worst_channel, worst_deviation)
from measure.waveform import MeasureError

COIL = 1.6e-9
FIXED = 1.76e-12
UNIT = 17.6e-15


def tank_frequency(code, unit=UNIT):
    return 1.0 / (2 * math.pi * math.sqrt(COIL * (FIXED + code * unit)))


def bit_runs(frequency=tank_frequency):
    return {code: frequency(code) for code in (0,) + BITS}


def curved_frequency(curvature):
    # share of the code-0 capacitance, plus its square scaled by curvature
    def frequency(code):
        share = code * UNIT / FIXED
        return tank_frequency(0) * (1 + share + curvature * share**2) ** -0.5
    return frequency


def search_output(codes, fails=()):
    lines = ["compiling", "table loaded"]
    for channel in range(CHANNELS):
        carrier = 1.85e9 + 0.2e6 * channel
        target = round(carrier * 256 / (16 * 26e6))
        lines.append(f"channel {channel} carrier {carrier:.1f} target {target} code {codes[channel]} "
                     f"fail {int(channel in fails)}")
    return "\n".join(lines) + "\n"


# sum of the bit steps

def test_sum_of_bit_steps_rebuilds_a_linear_bank():
    table = summed_table(bit_runs())
    for code in range(64):
        assert table[code] == pytest.approx(tank_frequency(code), rel=1e-12)
    assert table[0] > table[31] > table[32] > table[63]


def test_sum_follows_a_doubled_bit():
    # bit 4 built like bit 5 moves every code with bit 4 set by 16 more units
    def faulty(code):
        return tank_frequency(code + (16 if code & 16 else 0))

    table = summed_table(bit_runs(faulty))
    assert table[16] == pytest.approx(tank_frequency(32), rel=1e-12)
    assert table[31] < table[32]
    assert table[48] == pytest.approx(tank_frequency(64), rel=1e-12)


def test_sum_fails_on_a_missing_or_dead_bit():
    runs = bit_runs()
    del runs[8]
    with pytest.raises(MeasureError):
        summed_table(runs)
    runs = bit_runs()
    runs[4] = runs[0]
    with pytest.raises(MeasureError):
        summed_table(runs)
    runs = bit_runs()
    runs[2] = float("nan")
    with pytest.raises(MeasureError):
        summed_table(runs)


@pytest.mark.parametrize("curvature", [0.04, -0.04])
def test_fitted_curvature_rebuilds_a_curved_bank(curvature):
    frequency = curved_frequency(curvature)
    runs = bit_runs(frequency)
    runs[FIT_CODE] = frequency(FIT_CODE)
    fitted = fitted_curvature(runs)
    assert fitted == pytest.approx(curvature, rel=1e-6)
    table = summed_table(runs, fitted)
    for code in range(64):
        assert table[code] == pytest.approx(frequency(code), rel=1e-9)
    plain = summed_table(runs)
    assert abs(plain[42] - frequency(42)) > 1e6


def test_fitted_curvature_fails_without_its_run():
    with pytest.raises(MeasureError):
        fitted_curvature(bit_runs())
    runs = bit_runs()
    runs[FIT_CODE] = 0.0
    with pytest.raises(MeasureError):
        fitted_curvature(runs)
    runs[FIT_CODE] = 3.0 * runs[0]
    with pytest.raises(MeasureError):
        fitted_curvature(runs)


# worst deviation at the check codes

def test_worst_deviation_in_both_orders():
    table = [2.0e9 - code * 7e6 for code in range(64)]
    measured = {21: table[21] + 1.0e6, 42: table[42] - 3.0e6, 63: table[63] + 2.0e6}
    assert worst_deviation(table, measured, [21, 42, 63]) == pytest.approx((3.0e6, 42))
    assert worst_deviation(table, measured, [63, 42, 21]) == pytest.approx((3.0e6, 42))
    measured[21] = table[21] + 4.0e6
    assert worst_deviation(table, measured, [21, 42, 63]) == pytest.approx((4.0e6, 21))
    assert worst_deviation(table, measured, [63, 42, 21]) == pytest.approx((4.0e6, 21))


def test_worst_deviation_fails_without_its_runs():
    table = [2.0e9 - code * 7e6 for code in range(64)]
    with pytest.raises(MeasureError):
        worst_deviation(table, {21: table[21]}, [21, 42])
    with pytest.raises(MeasureError):
        worst_deviation(table, {}, [])


# channels of the search

def test_worst_channel_in_both_orders():
    table = [1.9e9 - code * 7e6 for code in range(64)]
    low = (table[5] - 5.0e6, 5, 0)
    high = (table[9] + 8.0e6, 9, 0)
    assert worst_channel(table, [low, high]) == pytest.approx((8.0e6, high[0], 9))
    assert worst_channel(table, [high, low]) == pytest.approx((8.0e6, high[0], 9))
    low = (table[5] - 11.0e6, 5, 1)
    assert worst_channel(table, [low, high]) == pytest.approx((11.0e6, low[0], 5))
    assert worst_channel(table, [high, low]) == pytest.approx((11.0e6, low[0], 5))


def test_channels_are_read_with_their_fail_flags():
    codes = [channel // 10 for channel in range(CHANNELS)]
    channels = parse_channels(search_output(codes, fails={0, 7, 300}))
    assert len(channels) == CHANNELS
    assert channels[0] == (1.85e9, 0, 1)
    assert channels[300] == (pytest.approx(1.91e9), 30, 1)
    assert failed_channels(channels) == 3
    assert failed_channels(parse_channels(search_output(codes))) == 0


def test_missing_or_garbled_channels_fail():
    codes = [20] * CHANNELS
    text = search_output(codes)
    lines = text.splitlines()
    with pytest.raises(MeasureError):
        parse_channels("")
    with pytest.raises(MeasureError):
        parse_channels("\n".join(lines[:-1]))
    with pytest.raises(MeasureError):
        parse_channels(text.replace("channel 150 carrier", "channel 150 carier"))
    with pytest.raises(MeasureError):
        parse_channels(text.replace("fail 0\nchannel 151", "fail x\nchannel 151"))
    with pytest.raises(MeasureError):
        parse_channels("\n".join(lines[:50] + [lines[51], lines[50]] + lines[52:]))
    with pytest.raises(MeasureError):
        parse_channels(text.replace("code 20 fail 0\nchannel 9 ", "code 64 fail 0\nchannel 9 "))


# bisection of the stored code

class StandIn:
    def __init__(self, fc, frequency=lambda code: 2.12e9 - code * 7.3e6):
        self.fc = fc
        self.frequency = frequency
        self.codes = []

    def free_run(self, codes, tag):
        self.codes += codes
        return {code: self.frequency(code) for code in codes}


def table(code):
    return 2.12e9 - code * 7.3e6


@pytest.mark.parametrize("even_code", [0, 20, 38, 62])
def test_bisection_keeps_the_last_code_at_or_above_the_carrier(even_code):
    above = StandIn(table(even_code) - 1e5)
    assert bisect_stored(above) == even_code
    assert len(above.codes) == 5
    if even_code < 62:
        below = StandIn(table(even_code + 2) - 1e5)
        assert bisect_stored(below) == even_code + 2
    if even_code > 0:
        between = StandIn(table(even_code) + 1e5)
        assert bisect_stored(between) == even_code - 2


def test_bisection_fails_on_a_dead_run_or_no_carrier():
    with pytest.raises(MeasureError):
        bisect_stored(StandIn(1.88e9, lambda code: float("nan")))
    with pytest.raises(MeasureError):
        bisect_stored(StandIn(float("nan")))
