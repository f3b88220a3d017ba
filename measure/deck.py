"""Runs the project's decks with edited lines, through the corner's header and netlist."""
import fcntl
import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)", re.I | re.M)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
REUSED = "reused.txt"


class DeckError(RuntimeError):
    pass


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


def run(folder, name, text, root, cache=None):
    """Write the deck into its own folder and run ngspice there; returns the log. With a cache folder,
    a run of the same deck on the same included files is copied from there instead of repeated."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cache is not None:
        for stale in folder.iterdir():
            if stale.is_file():
                stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    (folder / name).write_text(text)
    log_path = folder / (Path(name).stem + ".log")
    if cache is None:
        simulate(folder, name, log_path)
        return log_path.read_text()

    key = fingerprint(text, folder, Path(root).resolve())
    entry = Path(cache) / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir():
            for output in entry.iterdir():
                shutil.copy2(output, folder / output.name)
            (folder / REUSED).write_text(f"outputs copied from {entry}, a run of the same deck on the same "
                                         f"included files (sha256 {key})\n")
        else:
            simulate(folder, name, log_path)
            partial = entry.with_name(key + ".partial")
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            for output in folder.iterdir():
                if output.is_file() and output.name not in (name, ".spiceinit", REUSED):
                    shutil.copy2(output, partial / output.name)
            os.rename(partial, entry)
    return log_path.read_text()


def simulate(folder, name, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"ngspice failed on {folder / name} (exit {result.returncode}); see {log_path}")


def fingerprint(text, folder, root):
    """sha256 of the simulator's version and the deck, each include standing for the hash of the file
    that it names, with comment lines left out, so that two benches' copies of the same header and
    cells give one key. The kit's model files count by their path, which names the corner."""
    kit = Path(os.environ["PDK_ROOT"]).resolve() if os.environ.get("PDK_ROOT") else None
    known = {}

    def digest(content, base):
        lines = []
        for line in content.splitlines():
            if line.startswith("*"):
                continue
            match = INCLUDE.match(line)
            path = resolve(match.group(1), base, folder, root) if match else None
            if path is not None and (kit is None or kit not in path.parents):
                if path not in known:
                    known[path] = ""
                    known[path] = digest(path.read_text(errors="replace"), path.parent)
                line = f".include sha256:{known[path]}"
            lines.append(line)
        return hashlib.sha256("\n".join(lines).encode()).hexdigest()

    return hashlib.sha256((simulator_version() + SPICEINIT + digest(text, Path(folder))).encode()).hexdigest()


def resolve(name, base, folder, root):
    candidates = [Path(name)] if Path(name).is_absolute() else [base / name, folder / name, root / name]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    return None


@functools.cache
def simulator_version():
    return subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout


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
