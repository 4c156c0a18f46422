import pathlib

import numpy as np
import pytest

from ratio_sar.block_runs import BlockRunError, cmim_mismatch, need
from ratio_sar.linearity import ramp_linearity
from ratio_sar.model import (ModelError, Parameters, SarModel, check_units, ideal_codes,
                             read_array_netlist)
from ratio_sar.spectrum import coherent_cycles, tone_figures

CASES = pathlib.Path(__file__).parent / "cases"
UNIT = 6.32e-15
VREF = 1.0
LSB = 2 * VREF / 1024


def array_netlist(extra=""):
    """A flat cdac with every unit of both arrays and nothing else, plus extra lines."""
    lines = [".subckt cdac TOPP TOPN VSS"]
    count = 0
    for top, prefix in (("TOPP", "xp_"), ("TOPN", "xn_")):
        pairs = [(top, f"{prefix}p{bit}", 2 ** (bit - 1)) for bit in range(1, 10)]
        pairs += [(top, f"{prefix}v1", 2), (f"{prefix}v1", f"{prefix}pb", 1),
                  (f"{prefix}v1", f"{prefix}pc", 1)]
        for node_a, node_b, units in pairs:
            for _ in range(units):
                lines.append(f"X{count} {node_a} {node_b} cap_cmim l=2u w=2u")
                count += 1
    lines += [extra, ".ends"]
    return "\n".join(lines)


def parameters(**changes):
    values = dict(vref=VREF, temperature_c=27.0, unit_farads={(2.0, 2.0): UNIT},
                  mismatch_sigma_um=0.01)
    values.update(changes)
    return Parameters(**values)


def middles():
    return (np.arange(1024) - 512 + 0.5) * LSB


def ramp():
    return np.linspace(-1.01, 1.01, 32 * 1024)


# Known answers

def test_ideal_array_gives_ideal_codes_at_every_level():
    model = SarModel(read_array_netlist(array_netlist()), parameters(), mismatch=False)
    assert np.array_equal(model.convert(middles())[0], np.arange(1024))


def test_convert_levels_give_their_codes():
    levels = [-0.94824, -0.7373, -0.52637, -0.31543, -0.10449, 0.10645, 0.31738, 0.52832,
              0.73926, 0.9502, -0.0009766, 0.0009766]
    model = SarModel(read_array_netlist(array_netlist()), parameters(), mismatch=False)
    assert list(model.convert(levels)[0]) == [26, 134, 242, 350, 458, 566, 674, 782, 890, 998,
                                              511, 512]


def test_code_512_starts_at_zero_and_edges_are_not_swapped():
    model = SarModel(read_array_netlist(array_netlist()), parameters(), mismatch=False)
    codes = model.convert([-0.1 * LSB, 0.1 * LSB, 0.9 * LSB, 1.1 * LSB])[0]
    assert list(codes) == [511, 512, 512, 513]


@pytest.mark.parametrize("side", ["xp_", "xn_"])
def test_one_extra_unit_on_p9_gives_one_lsb_dnl_at_the_msb_step(side):
    top = "TOPP" if side == "xp_" else "TOPN"
    extra = f"Cextra {top} {side}p9 {UNIT}"
    model = SarModel(read_array_netlist(array_netlist(extra)), parameters(), mismatch=False)
    line = ramp_linearity(model.convert(ramp())[0])
    assert line.dnl[511 - 1] == pytest.approx(1.0, abs=0.05)
    others = np.delete(line.dnl, 511 - 1)
    assert np.max(np.abs(others)) < 0.05


def test_one_extra_unit_on_p8_shows_at_both_of_its_steps():
    extra = f"Cextra TOPP xp_p8 {UNIT}"
    model = SarModel(read_array_netlist(array_netlist(extra)), parameters(), mismatch=False)
    line = ramp_linearity(model.convert(ramp())[0])
    assert line.dnl[255 - 1] == pytest.approx(1.0, abs=0.05)
    assert line.dnl[767 - 1] == pytest.approx(1.0, abs=0.05)
    assert line.dnl[511 - 1] == pytest.approx(-1.0, abs=0.05)


def test_mismatch_spread_follows_the_unit_sigma():
    netlist = read_array_netlist(array_netlist())
    narrow = SarModel(netlist, parameters(mismatch_sigma_um=0.01), draws=40, seed=3)
    wide = SarModel(netlist, parameters(mismatch_sigma_um=0.02), draws=40, seed=3)
    narrow_dnl = [abs(ramp_linearity(codes).dnl[510]) for codes in narrow.convert(ramp())]
    wide_dnl = [abs(ramp_linearity(codes).dnl[510]) for codes in wide.convert(ramp())]
    # per side sqrt(512) units of 0.5 % at the MSB step, one unit being 2 LSB differential
    expected = np.sqrt(2 * 512) * 0.005 * 2 / 2
    assert np.sqrt(np.mean(np.square(narrow_dnl))) == pytest.approx(expected, rel=0.3)
    assert np.mean(wide_dnl) == pytest.approx(2 * np.mean(narrow_dnl), rel=0.05)


def sine_sndr(noise):
    model = SarModel(read_array_netlist(array_netlist()), parameters(comparator_noise=noise),
                     mismatch=False)
    cycles = coherent_cycles(4096, 0.49)
    signal = VREF * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * cycles * np.arange(4096) / 4096 + 0.3)
    return tone_figures(model.convert(signal, noise=True)[0], cycles).sndr_db


def test_comparator_noise_gives_its_sndr():
    signal_power = (0.944 * 512) ** 2 / 2
    assert sine_sndr(0.0) == pytest.approx(10 * np.log10(signal_power * 12), abs=0.7)

    # Only the close decisions feel the noise, so a SAR refers 0.8 to 1 of it to its input
    one_lsb = sine_sndr(LSB)
    assert 10 * np.log10(signal_power / (1 / 12 + 1.0)) < one_lsb
    assert one_lsb < 10 * np.log10(signal_power / (1 / 12 + 0.64))
    referred = signal_power / 10 ** (one_lsb / 10) - 1 / 12
    expected = 10 * np.log10(signal_power / (1 / 12 + 4 * referred))
    assert sine_sndr(2 * LSB) == pytest.approx(expected, abs=1.2)


def tracked_sndr(low_ohms, high_ohms):
    """SNDR of the test tone through switches of low_ohms up to vref / 2 and rising to
    high_ohms at vref."""
    netlist = read_array_netlist(array_netlist())
    switches = {node: (np.array([0.0, VREF / 2, VREF]), np.array([low_ohms, low_ohms, high_ohms]))
                for node in SarModel(netlist, parameters(), mismatch=False).driven}
    model = SarModel(netlist, parameters(switch_tables=switches), mismatch=False)
    cycles = coherent_cycles(4096, 0.49)
    vin, sampled = model.tone(VREF * 10 ** (-0.5 / 20), cycles, 4096)
    return tone_figures(model.convert(vin, sampled)[0], cycles).sndr_db


def test_flat_switches_only_delay_the_tone():
    assert tracked_sndr(200.0, 200.0) == pytest.approx(tracked_sndr(1.0, 1.0), abs=0.3)


def test_switches_that_follow_the_input_distort_the_tone():
    # 0.2 to 8 kohm on the 1.6 pF MSB node is a lag of 0.3 to 13 ns, up to 18 mV at this
    # slope. A resistance that is linear in the input would cancel between the two sides.
    flat = tracked_sndr(200.0, 200.0)
    assert tracked_sndr(200.0, 8000.0) < flat - 6
    assert flat - 6 < tracked_sndr(200.0, 2000.0) < flat - 1


def test_switch_too_slow_to_track_keeps_the_last_level():
    netlist = read_array_netlist(array_netlist())
    switches = {node: (np.array([0.0, VREF]), np.array([1e12, 1e12]))
                for node in SarModel(netlist, parameters(), mismatch=False).driven}
    model = SarModel(netlist, parameters(switch_tables=switches), mismatch=False)
    vin, sampled = model.tone(0.5, 3, 256)
    left = model.node_levels(ideal_codes(np.roll(vin, 1), VREF)).T * VREF
    assert np.allclose(sampled, left, atol=1e-3)


def test_moving_input_without_switch_resistance_fails():
    model = SarModel(read_array_netlist(array_netlist()), parameters(), mismatch=False)
    with pytest.raises(ModelError, match="switch resistance"):
        model.tone(0.5, 3, 256)


def test_offset_moves_the_transfer_by_its_own_size():
    model = SarModel(read_array_netlist(array_netlist()), parameters(comparator_offset=3 * LSB),
                     mismatch=False)
    assert list(model.convert([0.5 * LSB, 3.5 * LSB])[0]) == [509, 512]


def test_leak_toward_vcm_pulls_the_outer_codes_toward_mid_scale():
    table = (np.array([0.0, 1.0]), np.array([2e-8, -2e-8]))
    leaky = parameters(leak_tables={"topp": table, "topn": table})
    model = SarModel(read_array_netlist(array_netlist()), leaky, mismatch=False)
    codes = model.convert([-0.94824, 0.10645, 0.9502])[0]
    assert codes[0] > 26 and codes[2] < 998
    assert abs(codes[1] - 566) <= 1


def test_ideal_codes_helper():
    assert list(ideal_codes([-2.0, 0.0, 2.0], VREF)) == [0, 512, 1023]


# Parameters read from a netlist

def test_small_netlist_is_read():
    netlist = read_array_netlist((CASES / "cdac_small.spice").read_text())
    assert sorted(netlist.units) == sorted([("topp", "xp_p2", 2.0, 2.0), ("topp", "xp_p2", 2.0, 2.0),
                                            ("topp", "xp_p1", 2.0, 2.0), ("xp_v1", "xp_pb", 3.0, 1.5)])
    assert ("topp", "vss", pytest.approx(6.8e-14)) in netlist.parasitics
    assert ("topp", "xp_p2", pytest.approx(4.5e-15)) in netlist.parasitics
    assert [words[0] for words in netlist.devices] == ["X20", "X21"]


def test_kit_coefficient_is_read():
    assert cmim_mismatch(CASES) == pytest.approx(0.01)


# Bad inputs

def test_missing_capacitance_fails():
    netlist = read_array_netlist((CASES / "cdac_small.spice").read_text())
    with pytest.raises(ModelError, match="no cap_cmim between"):
        check_units(netlist)


def test_wrong_unit_count_fails():
    text = array_netlist().replace("X1 TOPP xp_p2 cap_cmim", "X1 TOPP xp_p3 cap_cmim")
    with pytest.raises(ModelError, match="units"):
        SarModel(read_array_netlist(text), parameters())


def test_missing_subcircuit_fails():
    with pytest.raises(ModelError, match="no subcircuit"):
        read_array_netlist(".subckt comparator A B\n.ends\n")


def test_garbled_capacitor_fails():
    with pytest.raises(ModelError, match="not a capacitance"):
        read_array_netlist(array_netlist("Cbad TOPP VSS 4.5xf"))


def test_unit_without_size_fails():
    with pytest.raises(ModelError, match="no w and l"):
        read_array_netlist(array_netlist("Xbad TOPP xp_p9 cap_cmim"))


@pytest.mark.parametrize("change", [{"vref": float("nan")}, {"comparator_noise": float("inf")},
                                    {"unit_farads": {(2.0, 2.0): "6f"}}, {"vref": -1.0}])
def test_parameter_that_is_not_a_number_fails(change):
    with pytest.raises(ModelError):
        SarModel(read_array_netlist(array_netlist()), parameters(**change))


def test_unit_size_without_capacitance_fails():
    with pytest.raises(ModelError, match="no capacitance"):
        SarModel(read_array_netlist(array_netlist()), parameters(unit_farads={(3.0, 3.0): UNIT}))


def test_input_that_is_not_finite_fails():
    model = SarModel(read_array_netlist(array_netlist()), parameters(), mismatch=False)
    with pytest.raises(ModelError):
        model.convert([0.1, float("nan")])


def test_block_figure_missing_or_not_finite_fails():
    with pytest.raises(BlockRunError, match="noise_v"):
        need({"offset_v": 1e-4}, "noise_v", "model_comparator")
    with pytest.raises(BlockRunError):
        need({"noise_v": float("nan")}, "noise_v", "model_comparator")


def test_kit_file_of_another_form_fails(tmp_path):
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(
        ".subckt cap_cmim PLUS MINUS\nC1 PLUS MINUS 1f\n.ends cap_cmim\n")
    with pytest.raises(BlockRunError, match="not the agauss"):
        cmim_mismatch(tmp_path)
    with pytest.raises(BlockRunError, match="cannot read"):
        cmim_mismatch(tmp_path / "nokit")
