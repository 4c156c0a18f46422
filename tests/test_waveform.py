import numpy as np
import pytest

from ratio_sar.waveform import (WaveformError, average_power, conversion_figures, ideal_code,
                                read_codes, read_wrdata, rising_edges)

VDD = 1.2


def pulse_train(time, edges, width, vdd=VDD, slope=1e-9):
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / slope + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / slope + 0.5, 0, 1)
        wave += vdd * (rise - fall)
    return wave


def waves_with_codes(codes, done_edges, time=None):
    time = np.linspace(0, 3e-6, 30001) if time is None else time
    waves = {"time": time, "done": pulse_train(time, done_edges, 50e-9)}
    for bit in range(10):
        level = np.zeros_like(time)
        for edge, code in zip(done_edges, codes):
            level = np.where(time >= edge - 5e-9, VDD * ((code >> bit) & 1), level)
        waves[f"data{bit}"] = level
    return waves


def test_codes_known_answer():
    waves = waves_with_codes([26, 997], [1.1e-6, 2.1e-6])
    result = read_codes(waves, VDD)
    assert [code for _, code in result] == [26, 997]
    assert result[0][0] == pytest.approx(1.1e-6, abs=0.2e-9)
    assert result[1][0] == pytest.approx(2.1e-6, abs=0.2e-9)


def test_codes_use_rising_edge_of_done():
    # DATA changes 30 ns after DONE rises; a reader strobing at DONE falling would see it
    time = np.linspace(0, 3e-6, 30001)
    waves = waves_with_codes([512], [1.0e-6], time)
    for bit in range(10):
        waves[f"data{bit}"] = np.where(time > 1.04e-6, VDD, waves[f"data{bit}"])
    assert [code for _, code in read_codes(waves, VDD)] == [512]


def test_bit_order_is_lsb_first():
    waves = waves_with_codes([1], [1.0e-6])
    assert read_codes(waves, VDD)[0][1] == 1
    waves = waves_with_codes([512], [1.0e-6])
    assert read_codes(waves, VDD)[0][1] == 512


def test_missing_data_bit_fails():
    waves = waves_with_codes([26], [1.0e-6])
    del waves["data3"]
    with pytest.raises(WaveformError):
        read_codes(waves, VDD)


def test_undecided_bit_fails():
    waves = waves_with_codes([26], [1.0e-6])
    waves["data0"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(WaveformError):
        read_codes(waves, VDD)


def test_done_too_close_to_the_end_fails():
    waves = waves_with_codes([26], [2.99e-6])
    with pytest.raises(WaveformError):
        read_codes(waves, VDD)


def test_rising_edges_ignore_falling():
    time = np.linspace(0, 1e-6, 1001)
    wave = pulse_train(time, [0.2e-6, 0.6e-6], 0.1e-6)
    edges = rising_edges(time, wave, VDD / 2)
    assert edges == pytest.approx([0.2e-6, 0.6e-6], abs=1e-9)
    assert rising_edges(time, VDD - wave, VDD / 2) == pytest.approx([0.3e-6, 0.7e-6], abs=1e-9)


def test_average_power_known_answer():
    time = np.linspace(0, 2e-6, 2001)
    power = np.where(time < 1e-6, 100e-6, 300e-6)
    assert average_power(time, power, 0.5e-6, 1.5e-6) == pytest.approx(200e-6, rel=2e-3)
    assert average_power(time, power, 1.2e-6, 1.8e-6) == pytest.approx(300e-6, rel=1e-9)


def test_average_power_outside_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(WaveformError):
        average_power(time, np.ones_like(time), 0.5e-6, 1.5e-6)


@pytest.mark.parametrize("vin, code", [(-0.94824, 26), (0.10645, 566), (0.95020, 998),
                                       (0.0, 512), (-1e-6, 511), (-1.0, 0)])
def test_ideal_code(vin, code):
    assert ideal_code(vin, 1.0) == code


def test_ideal_code_scales_with_reference():
    assert ideal_code(0.10645, 2.0) == 539


@pytest.mark.parametrize("vin", [1.0, -1.001, 2.5])
def test_ideal_code_out_of_range_fails(vin):
    with pytest.raises(WaveformError):
        ideal_code(vin, 1.0)


def test_conversion_figures_worst_in_both_orders():
    assert conversion_figures([(1e-6, 26), (2e-6, 31)], 26, 0.0)[0] == 5
    assert conversion_figures([(1e-6, 31), (2e-6, 26)], 26, 0.0)[0] == 5
    assert conversion_figures([(1e-6, 21), (2e-6, 27)], 26, 0.0)[0] == 5


def test_wake_is_first_valid_conversion():
    worst, wake = conversion_figures([(1.1e-6, 100), (2.1e-6, 27)], 26, 0.1e-6)
    assert worst == 74
    assert wake == pytest.approx(2.0e-6)
    assert conversion_figures([(1.1e-6, 26), (2.1e-6, 100)], 26, 0.1e-6)[1] == pytest.approx(1.0e-6)
    assert conversion_figures([(1.1e-6, 40)], 26, 0.1e-6)[1] is None


def test_wrdata_reader(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text(" time v(done) i(vvdda)\n 0 0 -1e-6\n 1e-9 1.2 -2e-6\n")
    waves = read_wrdata(path)
    assert waves["v(done)"].tolist() == [0, 1.2]
    assert waves["time"].tolist() == [0, 1e-9]


@pytest.mark.parametrize("text", ["", " time v(done)\n", " time v(done)\n 0 0\n 1e-9\n",
                                  " time v(done)\n 0 nan\n", " time v(done)\n 0 0\n 1e-9 x\n",
                                  " time v(done)\n 1e-9 0\n 0 0\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "waves.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")
