"""Amplifier copies with a tail-current sense and held rectifier nodes, and the reductions of the slew runs."""
import re

import numpy as np

from measure import wavefile
from measure.wavefile import WaveformError

TAIL_SENSE = "vtail_sense"
PAIR_SOURCE = "tail_pair"
X2_HOLD = "vhold_x2"


class NetlistError(ValueError):
    pass


def _subcircuit(lines, cell):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell]]
    if len(starts) != 1:
        raise NetlistError(f"expected one subcircuit {cell} in the netlist, found {len(starts)}")
    for stop in range(starts[0] + 1, len(lines)):
        words = lines[stop].split()
        if words and words[0].lower() == ".ends":
            return starts[0], stop
        if words and words[0].lower() == ".subckt":
            break
    raise NetlistError(f"subcircuit {cell} has no .ends")


def _joined(lines):
    """The cards with their continuation lines joined, and comments dropped."""
    cards = []
    for line in lines:
        text = line.split(" $ ", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not cards:
                raise NetlistError(f"continuation line without a card: {line!r}")
            cards[-1] += " " + text.lstrip()[1:].strip()
        else:
            cards.append(text.strip())
    return cards


def _transistor(card):
    """Terminals (drain, gate, source, bulk) of a kit transistor card, else None."""
    words = card.split()
    kind = words[0][0].lower()
    if kind == "x" and len(words) >= 6 and re.search(r"[np]fet", words[5], re.I):
        return words[1:5]
    if kind == "m" and len(words) >= 6:
        return words[1:5]
    return None


def amplifier_copy(netlist, cell, x2_level=None):
    """The netlist with the amplifier's subcircuit edited: a 0 V source (vtail_sense, positive while the
    pair draws current) between the main pair's common source and net tail, and, where x2_level is
    given, a DC source that holds net x2 at that level. The main pair is the transistors whose gate is
    vip or vin and that have a drain or source on tail; the replica pair's sources are on rtail."""
    lines = netlist.split("\n")
    start, stop = _subcircuit(lines, cell)
    header, *cards = _joined(lines[start:stop])
    ports = header.split()[2:]
    if "vss" not in ports:
        raise NetlistError(f"subcircuit {cell} has no port vss")

    nets = set()
    edited, pair = [], {"vip": 0, "vin": 0}
    for card in cards:
        terminals = _transistor(card)
        if terminals:
            nets.update(terminals)
        if terminals and terminals[1] in pair and "tail" in (terminals[0], terminals[2]):
            pair[terminals[1]] += 1
            words = card.split()
            for position in (1, 3):
                if words[position] == "tail":
                    words[position] = PAIR_SOURCE
            card = " ".join(words)
        edited.append(card)
    if not pair["vip"] or not pair["vin"]:
        raise NetlistError(f"subcircuit {cell}: no main pair with gates on vip and vin and a terminal on tail "
                           f"({pair['vip']} and {pair['vin']} transistors found)")
    if PAIR_SOURCE in nets:
        raise NetlistError(f"subcircuit {cell} already has a net {PAIR_SOURCE}")

    edited.append(f"{TAIL_SENSE} {PAIR_SOURCE} tail 0")
    if x2_level is not None:
        if "x2" not in nets:
            raise NetlistError(f"subcircuit {cell} has no transistor on net x2")
        edited.append(f"{X2_HOLD} x2 vss dc {x2_level:.6g}")
    return "\n".join(lines[:start] + [header] + edited + lines[stop:])


def tail_current_name(instance):
    """The vector of the tail sense in the amplifier instance (for example xinteg1.xota)."""
    return f"i(v.{instance}.{TAIL_SENSE})"


def idle_levels(time, waves, start, stop, names):
    """Mean of each named wave over the balanced run's span."""
    return {name: wavefile.interval_mean(time, waves[name], start, stop, "idle span") for name in names}


def tail_peak_ratio(time, tail_current, windows, idle, edge=0.0):
    """Largest tail current inside the step windows, from edge after the start of each to edge before its
    end, over the idle tail current."""
    if idle <= 0:
        raise WaveformError(f"idle tail current is {idle * 1e6:.4g} uA; the sense is positive while the pair "
                            "draws current")
    peaks = []
    for start, stop in windows:
        _, values = wavefile.interval(time, tail_current, start + edge, stop - edge, "step window")
        peaks.append(float(np.max(values)))
    if not peaks:
        raise ValueError("no step windows")
    return max(peaks) / idle
