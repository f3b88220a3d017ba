"""Runs the project's decks with edited lines, through the corner's header and netlist."""
import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class DeckError(RuntimeError):
    pass


class Corner:
    """The corner that signoff runs a command bench at, from its environment."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise DeckError(f"environment variable {missing} is not set") from None


def bench_text(root, name):
    """A bench deck with its included bench bodies written out, so that its lines can be edited."""
    text = (Path(root) / "benches" / name).read_text()
    return re.sub(r"^\.include (benches/\S+\.inc)\n", lambda match: (Path(root) / match.group(1)).read_text(), text,
                  flags=re.M)


def edit(text, old, new, count=1):
    """Replace old by new, which must occur exactly count times, so a deck that has changed stops the run."""
    found = text.count(old)
    if found != count:
        raise DeckError(f"expected {count} occurrence{'s' if count != 1 else ''} of {old.strip()!r} "
                        f"in the deck, found {found}")
    return text.replace(old, new)


def replace_card(text, name, card):
    """Replace the element card that starts with name, with its continuation lines, by card."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.split(maxsplit=1)[:1] == [name]]
    if len(starts) != 1:
        raise DeckError(f"expected one card named {name} in the deck, found {len(starts)}")
    first = last = starts[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    return "\n".join(lines[:first] + card.split("\n") + lines[last + 1:])


def cut(text, marker):
    """The text before marker, which must occur exactly once."""
    found = text.count(marker)
    if found != 1:
        raise DeckError(f"expected one occurrence of {marker.strip()!r} in the deck, found {found}")
    return text.split(marker, 1)[0]


def compose(text, header, netlist):
    """The deck's title line first, then the corner's models and the cells."""
    if "\n" not in text:
        raise DeckError("the deck has a title line and nothing else")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(folder, name, text, root):
    """Write the deck into its own folder and run ngspice there; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    (folder / name).write_text(text)
    log_path = folder / (Path(name).stem + ".log")
    simulate(folder, name, log_path)
    return log_path.read_text()


def simulate(folder, name, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"ngspice failed on {folder / name} (exit {result.returncode}); see {log_path}")


def figures(log, names):
    """The last 'name = value' line of each name, which must be there and finite."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2)
    result = {}
    for name in names:
        if name not in values:
            raise DeckError(f"the run printed no {name}")
        try:
            result[name] = float(values[name])
        except ValueError:
            raise DeckError(f"{name} = {values[name]!r} is not a number") from None
        if not math.isfinite(result[name]):
            raise DeckError(f"{name} = {values[name]} is not finite")
    return result
