# ============================================================================
# yieldsum.py    Yield of the dac6 static bench over mismatch samples
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..errors import RoadbedError

FLAGS  = ("dnl_ok", "inl_ok", "monotonic")
SAMPLE = re.compile(r"(.+)_sample_(\d+)")
CORNER = re.compile(r"(.+)_vdd_[^_]+")
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUPPLY = re.compile(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*", re.I)


class YieldError(RoadbedError):
    """A sample folder that cannot be counted; the message names the sample."""


@dataclass
class Summary:
    samples: int
    dnl: int
    inl: int
    monotonic: int
    vdd: float
    corner: str
    seeds: tuple

    @property
    def line(self):
        return (f"yield: {self.dnl} of {self.samples} samples meet DNL, {self.inl} of {self.samples} meet INL, "
                f"{self.monotonic} of {self.samples} are monotonic, at vdd {self.vdd:g} V "
                f"({self.corner}, seeds {self.seeds[0]} to {self.seeds[-1]})")


def _flags(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise YieldError(f"sample {folder.name} has no post.log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.fullmatch(line)
        if match and match[1] in FLAGS:
            found.setdefault(match[1], []).append(match[2])
    flags = {}
    for name in FLAGS:
        words = found.get(name)
        if not words:
            raise YieldError(f"sample {folder.name}: post.log has no {name}")
        if len(set(words)) > 1:
            raise YieldError(f"sample {folder.name}: post.log gives {name} as {' and '.join(words)}")
        value = float(words[0]) if NUMBER.fullmatch(words[0]) else None
        if value not in (0, 1):
            raise YieldError(f"sample {folder.name}: {name} is {words[0]}, not 0 or 1")
        flags[name] = int(value)
    return flags


def _supply(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise YieldError(f"sample {folder.name} has no run.sp")
    values = set()
    for line in deck.read_text(errors="replace").splitlines():
        match = SUPPLY.fullmatch(line)
        if match:
            try:
                values.add(float(match[1]))
            except ValueError:
                raise YieldError(f"sample {folder.name}: run.sp sets vdd to {match[1]!r}") from None
    if len(values) != 1:
        raise YieldError(f"sample {folder.name}: run.sp sets vdd {len(values)} ways, "
                         f"not once{': ' + ', '.join(map(str, sorted(values))) if values else ''}")
    return values.pop()


def summarize(folder, samples):
    """Counts of samples meeting DNL and INL and being monotonic, over the sample folders of a bench folder."""
    folder = Path(folder)
    if samples < 1:
        raise YieldError(f"{samples} samples asked for, at least 1 is needed")
    if not folder.is_dir():
        raise YieldError(f"bench folder {folder} is missing")
    found = sorted((int(match[2]), match[1], path) for path in folder.iterdir()
                   if path.is_dir() and (match := SAMPLE.fullmatch(path.name)))
    if len(found) != samples:
        raise YieldError(f"{folder} holds {len(found)} sample folders, not {samples}")

    corners = sorted({CORNER.fullmatch(prefix)[1] if CORNER.fullmatch(prefix) else prefix
                      for _, prefix, _ in found})
    if len(corners) > 1:
        raise YieldError(f"{folder} holds samples of corners {', '.join(corners)}, not of one")

    counts = dict.fromkeys(FLAGS, 0)
    supplies = {}
    for _, _, path in found:
        for name, value in _flags(path).items():
            counts[name] += value
        supplies[path.name] = _supply(path)
    if len(set(supplies.values())) > 1:
        first = {}
        for name, vdd in supplies.items():
            first.setdefault(vdd, name)
        named = ", ".join(f"{vdd:g} V in {name}" for vdd, name in first.items())
        raise YieldError(f"run.sp files disagree on vdd: {named}")

    seeds = tuple(seed for seed, _, _ in found)
    return Summary(samples, counts["dnl_ok"], counts["inl_ok"], counts["monotonic"],
                   next(iter(supplies.values())), corners[0], seeds)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m roadbed.measure.yieldsum",
                                     description="Yield of the static bench over mismatch sample folders.")
    parser.add_argument("folder", help="bench folder holding one *_sample_SEED folder a sample")
    parser.add_argument("--samples", type=int, required=True, help="number of sample folders expected")
    args = parser.parse_args(argv)
    try:
        summary = summarize(args.folder, args.samples)
    except YieldError as fault:
        print(f"yield summary: {fault}", file=sys.stderr)
        return 1
    print(summary.line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
