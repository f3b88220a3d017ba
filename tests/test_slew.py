import sys
from pathlib import Path

import numpy as np
import pytest

from measure import slew
from measure.slew import NetlistError
from measure.wavefile import WaveformError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* two cells
.subckt other a b
R1 a b 1k
.ends other
.subckt ota vip vin vop von boost
+ vdd vss
X0 a1 vip tail vss sky130_fd_pr__nfet_01v8 w=8 l=2
X1 tail vin a2 vss sky130_fd_pr__nfet_01v8
+ w=8 l=2 $ drain and source swapped, as Magic writes them
X2 r1 vip rtail vss sky130_fd_pr__nfet_01v8 w=1 l=2
X3 rtail vin r2 vss sky130_fd_pr__nfet_01v8 w=1 l=2
X4 tail boost vss vss sky130_fd_pr__nfet_01v8 w=6 l=1
X5 x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
C1 tail vip 5f
.ends ota
"""


def cards(text, cell="ota"):
    lines = text.split("\n")
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell}")))
    stop = lines.index(f".ends {cell}")
    return lines[start:stop]


def test_copy_senses_the_main_pair_only():
    copy = cards(slew.amplifier_copy(NETLIST, "ota"))
    assert copy[0] == ".subckt ota vip vin vop von boost vdd vss"
    assert "X0 a1 vip tail_pair vss sky130_fd_pr__nfet_01v8 w=8 l=2" in copy
    assert "X1 tail_pair vin a2 vss sky130_fd_pr__nfet_01v8 w=8 l=2" in copy
    assert "X2 r1 vip rtail vss sky130_fd_pr__nfet_01v8 w=1 l=2" in copy
    assert "X4 tail boost vss vss sky130_fd_pr__nfet_01v8 w=6 l=1" in copy
    assert "C1 tail vip 5f" in copy
    assert copy[-1] == "vtail_sense tail_pair tail 0"
    assert not any("vhold_x2" in line for line in copy)
    assert cards(slew.amplifier_copy(NETLIST, "ota"), "other") == cards(NETLIST, "other")


def test_copy_holds_x2():
    copy = cards(slew.amplifier_copy(NETLIST, "ota", x2_level=0.4567))
    assert copy[-2:] == ["vtail_sense tail_pair tail 0", "vhold_x2 x2 vss dc 0.4567"]


@pytest.mark.parametrize("text, cell, level, message", [
    (NETLIST, "ota1", None, "expected one subcircuit ota1"),
    (NETLIST + NETLIST, "ota", None, "expected one subcircuit ota"),
    (NETLIST.replace(".ends ota\n", ""), "ota", None, "has no .ends"),
    (NETLIST.replace("X1 tail vin", "X1 tail2 vin"), "ota", None, "no main pair"),
    (NETLIST.replace(" vip tail ", " vip tail2 "), "ota", None, "no main pair"),
    (NETLIST.replace("X5 x2 x2", "X5 x3 x3"), "ota", 0.45, "no transistor on net x2"),
    (NETLIST.replace("+ vdd vss", "+ vdd gnd"), "ota", None, "no port vss"),
])
def test_copy_refuses(text, cell, level, message):
    with pytest.raises(NetlistError, match=message):
        slew.amplifier_copy(text, cell, level)


def test_tail_peak_ratio():
    time = np.arange(0, 200e-9, 0.1e-9)
    current = 20e-6 + 30e-6 * np.exp(-((time - 30e-9) / 5e-9) ** 2) + 70e-6 * np.exp(-((time - 130e-9) / 5e-9) ** 2)
    windows = [(0.0, 99e-9), (100e-9, 199e-9)]
    assert slew.tail_peak_ratio(time, current, windows, 20e-6) == pytest.approx(4.5, rel=1e-3)
    assert slew.tail_peak_ratio(time, current, windows[::-1], 20e-6) == pytest.approx(4.5, rel=1e-3)
    assert slew.tail_peak_ratio(time, current, windows[:1], 20e-6) == pytest.approx(2.5, rel=1e-3)

    # a spike at the phase edge lies before the edge time and must not count
    spiked = current + 200e-6 * ((time % 100e-9) < 1e-9) + 200e-6 * ((time % 100e-9) > 98e-9)
    assert slew.tail_peak_ratio(time, spiked, windows, 20e-6, edge=3e-9) == pytest.approx(4.5, rel=1e-3)
    with pytest.raises(WaveformError, match="positive while the pair draws"):
        slew.tail_peak_ratio(time, -current, windows, -20e-6)
    with pytest.raises(WaveformError, match="outside the record"):
        slew.tail_peak_ratio(time, current, [(150e-9, 250e-9)], 20e-6)


@pytest.mark.parametrize("stage", [1, 2])
def test_slew_decks_come_from_the_step_benches(stage):
    sys.path.insert(0, str(ROOT / "benches"))
    import slew as slew_bench

    free, balanced = slew_bench.slew_deck(stage, False), slew_bench.slew_deck(stage, True)
    assert f"Xinteg{stage} " in free
    assert "bal=0" in free and "bal=1" in balanced
    assert ".tran 1n {start+2*period+20n} {start-2*period-20n} 2n uic" in free
    assert f"{{period}} {slew_bench.WARMUP_CYCLES + 3})" in free
    assert f"let itail = i(v.xinteg{stage}.xota.vtail_sense)" in free
    assert free.count(".control") == 1 and free.rstrip().endswith(".end")
