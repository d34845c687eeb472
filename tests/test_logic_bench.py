import shutil

import pytest

from bench import logic

CASES = logic.ROOT + "/tests/cases/model_parameters"


def closing(corner="typical", checks=1858, failed=0, longest="90.673"):
    return (f"closing {corner}: {checks} checks, {failed} failed, worst centre error 5.248 MHz at 1861.4 MHz, "
            f"full search 1834 cycles, longest calibration {longest} us\n")


def test_closing_line_is_read():
    misses = "".join(f"FAIL typical: channel {channel}: code 0\n" for channel in range(3))
    result = logic.parse("reset: 2 unknown output bits\n" + misses + closing(failed=3), "typical", reset=True)
    assert result["checks"] == 1858
    assert result["failures"] == 3
    assert result["centre_error_mhz"] == pytest.approx(5.248)
    assert result["worst_carrier_mhz"] == pytest.approx(1861.4)
    assert result["search_cycles"] == 1834
    assert result["longest_calibration_us"] == pytest.approx(90.673)
    assert result["reset_unknowns"] == 2


def test_count_unlike_the_printed_misses_fails():
    with pytest.raises(logic.BenchError):
        logic.parse("FAIL slow_cold: channel 4: code 0\n" + closing("slow_cold", failed=0), "slow_cold", reset=False)
    with pytest.raises(logic.BenchError):
        logic.parse(closing("slow_cold", failed=1), "slow_cold", reset=False)


def test_missing_closing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse("reset: 0 unknown output bits\n", "typical", reset=True)


def test_garbled_closing_line_fails():
    garbled = closing().replace("checks,", "checks;")
    with pytest.raises(logic.BenchError):
        logic.parse(garbled, "slow_cold", reset=False)


def test_closing_line_without_calibration_time_fails():
    for garbled in (closing().replace(", longest calibration 90.673 us", ""), closing(longest="nan"),
                    closing(longest="90,673")):
        with pytest.raises(logic.BenchError):
            logic.parse(garbled, "typical", reset=False)


def test_longest_calibration_is_the_longest_set():
    short, long = {"longest_calibration_us": 2.404}, {"longest_calibration_us": 90.673}
    assert logic.longest_calibration_us({"typical": short, "slow_cold": long}) == 90.673
    assert logic.longest_calibration_us({"typical": long, "slow_cold": short}) == 90.673


def test_second_closing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(closing("slow_cold") + closing("slow_cold"), "slow_cold", reset=False)


def test_closing_line_of_another_set_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(closing("fast_cold"), "slow_cold", reset=False)


def test_set_without_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.parse(closing("slow_hot", checks=0), "slow_hot", reset=False)


def test_reset_line_only_where_asked():
    with pytest.raises(logic.BenchError):
        logic.parse(closing(), "typical", reset=True)
    with pytest.raises(logic.BenchError):
        logic.parse("reset: 0 unknown output bits\n" + closing("slow_hot"), "slow_hot", reset=False)


def test_four_corner_sets_are_found():
    sets = logic.parameter_sets(CASES)
    assert list(sets) == list(logic.CORNERS)


def test_missing_corner_set_fails(tmp_path):
    for corner in logic.CORNERS[:3]:
        shutil.copyfile(f"{CASES}/{corner}.svh", tmp_path / f"{corner}.svh")
    with pytest.raises(logic.BenchError):
        logic.parameter_sets(str(tmp_path))


def test_unknown_corner_set_fails(tmp_path):
    for corner in logic.CORNERS:
        shutil.copyfile(f"{CASES}/{corner}.svh", tmp_path / f"{corner}.svh")
    shutil.copyfile(f"{CASES}/typical.svh", tmp_path / "extra.svh")
    with pytest.raises(logic.BenchError):
        logic.parameter_sets(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.parameter_sets(str(tmp_path / "parameters"))


def test_model_without_parameters_fails(tmp_path):
    # the model stops at time zero when it gets no fitted parameters
    empty = tmp_path / "empty.svh"
    empty.write_text("")
    with pytest.raises(logic.BenchError, match="vvp stopped"):
        logic.run_set("typical", str(empty), str(tmp_path))
