import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import figures  # noqa: E402

# an event dump in the form ngspice writes for the digital nodes, a lock flag, ready and two bits of each code
DUMP = """\
$timescale 1 ps $end
$var wire 1 ! d_lock $end
$var wire 1 " d_ready $end
$var wire 1 # band1 $end
$var wire 1 $ band0 $end
$var wire 1 % dac1 $end
$var wire 1 & dac0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
$end
#1000000
1&
#2000000
0&
1%
#8500000
1!
#20000000
1"
#30000000
0!
#31000000
1!
#40000000
1$
#41000000
0$
#50000000
1#
"""


@pytest.fixture(scope="module")
def events():
    return figures.read_vcd(DUMP)


def test_lock_and_trim_time_from_the_dump(events):
    assert figures.first_rise(events["d_lock"]) == pytest.approx(8.5e-6)
    assert figures.first_rise(events["d_ready"]) == pytest.approx(20e-6)
    assert figures.first_rise(events["d_lock"], after=30.5e-6) == pytest.approx(31e-6)


def test_bus_codes_from_the_dump(events):
    dac = figures.bus_changes(events, ["dac1", "dac0"])
    assert dac == [(0.0, 0), (1e-6, 1), (2e-6, 2)]
    band = figures.bus_changes(events, ["band1", "band0"])
    assert figures.code_at(band, 45e-6) == 0
    assert figures.code_at(band, 40.5e-6) == 1
    assert figures.code_at(band, 60e-6) == 2
    # the bit order matters: LSB first reads another code
    assert figures.code_at(figures.bus_changes(events, ["dac0", "dac1"]), 3e-6) == 1


def test_drift_lost_counts_drops_and_band_changes_after_ready(events):
    band = figures.bus_changes(events, ["band1", "band0"])
    # one drop at 30 us, band 0 to 1 to 0 and then 2: four events after ready at 20 us
    assert figures.drift_lost(events["d_lock"], band, 20e-6, 60e-6) == 4
    assert figures.drift_lost(events["d_lock"], band, 35e-6, 60e-6) == 3
    assert figures.drift_lost(events["d_lock"], band, 20e-6, 35e-6) == 1
    with pytest.raises(figures.FigureError):
        figures.drift_lost(events["d_lock"], band, None, 60e-6)


def test_a_garbled_dump_fails():
    text = DUMP.replace("1&\n#2000000", "7&\n#2000000")
    with pytest.raises(figures.FigureError):
        figures.read_vcd(text)
    with pytest.raises(figures.FigureError):
        figures.read_vcd("$enddefinitions $end\n")
    with pytest.raises(figures.FigureError):
        figures.bus_changes(figures.read_vcd(DUMP), ["dac2", "dac1"])


def staircase(start, times):
    return [(0.0, start)] + [(when, start + k + 1) for k, when in enumerate(times)]


def test_t63_on_an_even_staircase():
    # four codes up, one every 6 us after a step at 10 us: 2.52 codes lie 2 % past the third step
    bus = staircase(30, [16e-6, 22e-6, 28e-6, 34e-6])
    time63 = figures.t63(bus, 10e-6, 100e-6)
    assert time63 == pytest.approx(18e-6 + 0.02 * 6e-6)
    assert figures.bandwidth(time63) == pytest.approx(1 / (2 * math.pi * 18.12e-6))


def test_t63_takes_the_measured_move_and_a_downward_step():
    down = [(0.0, 34), (16e-6, 33), (22e-6, 32), (28e-6, 31), (34e-6, 30)]
    assert figures.t63(down, 10e-6, 100e-6) == pytest.approx(18.12e-6)
    # twice as slow reads twice the time
    slow = staircase(30, [22e-6, 34e-6, 46e-6, 58e-6])
    assert figures.t63(slow, 10e-6, 100e-6) == pytest.approx(2 * 18.12e-6)


def test_t63_with_dither_after_the_move():
    bus = staircase(30, [16e-6, 22e-6, 28e-6, 34e-6]) + [(60e-6, 33), (62e-6, 34), (80e-6, 33), (82e-6, 34)]
    # the last 22.5 us average 33.911, so 63 % of the move is 2.464 codes
    assert figures.t63(bus, 10e-6, 100e-6) == pytest.approx(17.784e-6, abs=1e-9)


def test_t63_fails_without_a_move():
    with pytest.raises(figures.FigureError):
        figures.t63([(0.0, 30)], 10e-6, 100e-6)
    with pytest.raises(figures.FigureError):
        figures.t63(staircase(30, [16e-6]), 10e-6, 5e-6)


def test_detune_ratio_takes_the_larger_side():
    assert figures.detune_ratio(0.2, -0.35) == 0.35
    assert figures.detune_ratio(0.35, -0.2) == 0.35
    with pytest.raises(figures.FigureError):
        figures.detune_ratio(-0.2, 0.35)
    with pytest.raises(figures.FigureError):
        figures.detune_ratio(float("nan"), 0.1)
