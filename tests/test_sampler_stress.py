import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler_stress  # noqa: E402
import spicedeck  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cells():
    return (CASES / "sampler_stress_cells.sp").read_text()


# netlist

def test_sampler_devices_reads_kit_mosfets_only():
    ports, devices = sampler_stress.sampler_devices(cells())
    assert ports == ["sclk", "o1p", "q", "vdd", "vss"]
    assert devices == [("xbt1pn", "o1p", "tgn", "b1p"), ("xbt1pp", "o1p", "tgp", "b1p"),
                       ("xcn1p", "t1p", "tgn", "g1p"), ("xa4p", "da4p", "ap", "tail")]


def test_sampler_devices_fail_on_a_garbled_line_or_none_found():
    garbled = cells().replace("xcn1p t1p tgn g1p vdd", "xcn1p t1p tgn vdd")
    with pytest.raises(spicedeck.BenchError, match="3 terminals"):
        sampler_stress.sampler_devices(garbled)
    with pytest.raises(spicedeck.BenchError, match="cannot read"):
        sampler_stress.sampler_devices(cells().replace("xch1p t1p b1p sky130_fd_pr__cap_mim_m3_1", "xch1p w=1"))
    with pytest.raises(spicedeck.BenchError, match="no kit MOSFET"):
        sampler_stress.sampler_devices(".subckt sampler a vss\nr1 a vss 1k\n.ends\n")
    with pytest.raises(spicedeck.BenchError, match="no subcircuit"):
        sampler_stress.sampler_devices(".subckt nokit a vss\n.ends\n")


def test_node_vectors_map_ports_through_the_instance():
    ports, devices = sampler_stress.sampler_devices(cells())
    instance, nets = sampler_stress.instance_nets(cells())
    assert (instance, nets) == ("xsamp", ["sclk", "o1p", "samp_q", "vdd", "vss"])
    found = sampler_stress.node_vectors(ports, devices, instance, nets, ["samp_q", "vdd", "vss"])
    assert found["o1p"] == "xana.o1p"
    assert found["b1p"] == "xana.xsamp.b1p"
    assert found["tail"] == "xana.xsamp.tail"
    with pytest.raises(spicedeck.BenchError, match="nets for"):
        sampler_stress.node_vectors(ports, devices, instance, nets[:-1], ["vdd"])


def test_node_vectors_take_rails_to_the_top():
    devices = [("xm1", "q", "sclk", "vss"), ("xm2", "q", "sclk", "vdd")]
    found = sampler_stress.node_vectors(["sclk", "q", "vdd", "vss"], devices, "xs", ["ck", "out", "vdd", "vss"],
                                        ["out", "vdd", "vss"])
    assert found == {"q": "out", "sclk": "xana.ck", "vdd": "vdd", "vss": "0"}


def test_instance_nets_need_one_instance():
    twice = cells().replace("* wire\n", "xsamp2 sclk o1p samp_q vdd vss sampler\n")
    with pytest.raises(spicedeck.BenchError, match="2 instances"):
        sampler_stress.instance_nets(twice)


# terminal voltages

T = np.linspace(0.0, 4e-9, 4001)


def sine(amplitude, offset, phase=0.0):
    return offset + amplitude * np.sin(2 * np.pi * 1e9 * T + phase)


def test_worst_terminals_known_answer():
    # drain swings 0.9 +- 0.9 V, gate at 2.2 V, source at -0.3 V
    devices = [("xm1", "d", "g", "s")]
    voltages = {"d": sine(0.9, 0.9), "g": np.full_like(T, 2.2), "s": np.full_like(T, -0.3)}
    found = sampler_stress.worst_terminals(devices, voltages, T, 0.0, T[-1])
    assert [(device, pair) for _, device, pair in found] == [("xm1", "vgs"), ("xm1", "vgd"), ("xm1", "vds")]
    assert [volts for volts, *_ in found] == pytest.approx([2.5, 2.2, 2.1], abs=1e-4)


def test_worst_terminals_keep_the_sign_of_each_pair_apart():
    # equal and opposite gate swings give one |Vgd| but two different |Vgs|
    devices = [("xm1", "d", "g", "s")]
    voltages = {"d": np.full_like(T, 1.0), "g": sine(1.0, 1.0), "s": np.full_like(T, 0.5)}
    found = {pair: volts for volts, _, pair in sampler_stress.worst_terminals(devices, voltages, T, 0.0, T[-1])}
    assert found == pytest.approx({"vgd": 1.0, "vgs": 1.5, "vds": 0.5}, abs=1e-4)


def test_worst_terminals_pick_the_worst_device_in_either_order():
    low = ("xlow", "a", "b", "c")
    high = ("xhigh", "a", "e", "c")
    voltages = {"a": np.full_like(T, 1.8), "b": np.zeros_like(T), "c": np.zeros_like(T), "e": sine(0.25, -0.05)}
    for devices in ([low, high], [high, low]):
        volts, device, pair = sampler_stress.worst_terminals(devices, voltages, T, 0.0, T[-1])[0]
        assert (device, pair) == ("xhigh", "vgd")
        assert volts == pytest.approx(2.1, abs=1e-4)


def test_worst_terminals_read_the_window_only():
    devices = [("xm1", "d", "g", "s")]
    drain = np.where(T < 2e-9, 2.3, 1.8)
    voltages = {"d": drain, "g": np.zeros_like(T), "s": np.zeros_like(T)}
    late = sampler_stress.worst_terminals(devices, voltages, T, 2.5e-9, T[-1])
    assert late[0][0] == pytest.approx(1.8)
    early = sampler_stress.worst_terminals(devices, voltages, T, 0.0, 1e-9)
    assert early[0][0] == pytest.approx(2.3)


def test_worst_terminals_fail_on_a_missing_net_or_empty_window():
    devices = [("xm1", "d", "g", "s")]
    voltages = {"d": np.zeros_like(T), "g": np.zeros_like(T)}
    with pytest.raises(MeasureError, match="net s"):
        sampler_stress.worst_terminals(devices, voltages, T, 0.0, T[-1])
    voltages["s"] = np.zeros_like(T)
    with pytest.raises(MeasureError, match="no sample"):
        sampler_stress.worst_terminals(devices, voltages, T, 5e-9, 6e-9)
    voltages["s"] = np.zeros(10)
    with pytest.raises(MeasureError, match="length"):
        sampler_stress.worst_terminals(devices, voltages, T, 0.0, T[-1])


def test_node_extremes_put_the_furthest_outside_first():
    voltages = {"b1p": sine(0.8, 1.5), "t1p": sine(0.5, 0.2), "g1p": np.full_like(T, 1.7)}
    found = sampler_stress.node_extremes(voltages, T, 0.0, T[-1], 1.8)
    assert [net for net, *_ in found] == ["b1p", "t1p", "g1p"]
    assert found[0][1:] == pytest.approx((0.7, 2.3), abs=1e-4)
    assert found[1][1:] == pytest.approx((-0.3, 0.7), abs=1e-4)
    with pytest.raises(MeasureError):
        sampler_stress.node_extremes(voltages, T, 5e-9, 6e-9, 1.8)


# lock

def test_corrected_code_moves_to_the_nearest_code():
    # a ring 4 MHz slow at 2 MHz a code needs two codes more
    assert sampler_stress.corrected_code(30, 696.0, 700.0, 2.0) == 32
    assert sampler_stress.corrected_code(30, 706.0, 700.0, 2.0) == 27
    assert sampler_stress.corrected_code(30, 701.0, 700.0, 2.0) == 29
    assert sampler_stress.corrected_code(30, 699.0, 700.0, 2.0) == 31
    # within half a code the ring keeps its code
    assert sampler_stress.corrected_code(30, 700.8, 700.0, 2.0) == 30
    assert sampler_stress.corrected_code(30, 699.2, 700.0, 2.0) == 30
    assert sampler_stress.corrected_code(63, 650.0, 700.0, 2.0) == 63
    with pytest.raises(MeasureError):
        sampler_stress.corrected_code(30, 696.0, 700.0, 0.0)


# band and zero detuning

def ring_mhz(band, dac):
    # 480 MHz at band 8, 6.6 % a band and 0.65 % a code, linear in the code
    return 480.0 * 1.066 ** (band - 8) * (1 + 0.0065 * (dac - 32))


@pytest.fixture
def counted(monkeypatch):
    runs = []

    def held_run(fin, vdd, temp, band, dac, expected_mhz, folder, *rest):
        runs.append((band, dac))
        return ring_mhz(band, dac)

    monkeypatch.setattr(sampler_stress, "held_run", held_run)
    return runs


def test_band_and_zero_known_answer(counted, tmp_path):
    band, zero, gain = sampler_stress.band_and_zero(1.4e9, 1.8, 27.0, tmp_path, "own")
    at_32 = ring_mhz(14, 32)
    assert band == 14
    assert zero == pytest.approx(32 + (700.0 / at_32 - 1) / 0.0065, abs=1e-6)
    assert gain == pytest.approx(at_32 * 0.0065, rel=1e-6)
    assert counted[0] == (8, 32)


def test_band_and_zero_from_another_temperature_moves_band(counted, tmp_path):
    # a start one band low finds the same zero at band 14, with no count at band 8
    found = sampler_stress.band_and_zero(1.4e9, 1.8, 125.0, tmp_path, "hot", (13, 42.0), together=False)
    assert found[0] == 14
    assert found[1] == pytest.approx(32 + (700.0 / ring_mhz(14, 32) - 1) / 0.0065, abs=1e-6)
    assert all(band != 8 for band, _ in counted)
    assert {band for band, _ in counted} == {13, 14}
