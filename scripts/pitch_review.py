"""DRC of three abutted slices at each pitch tried, in Magic's full rules and the kit's KLayout deck."""

import argparse
import collections
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

FLOORPLAN = Path("layout/floorplan.tcl")
MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
TOP = "slices"


class ReviewError(Exception):
    pass


def project_pitch(text):
    found = re.search(r"^set slice_pitch\s+([0-9.]+)\s*$", text, re.M)
    if not found:
        raise ReviewError("no 'set slice_pitch' in the floorplan")
    return float(found[1])


def magic_counts(text):
    """Errors by rule from pitch.tcl's output; the rule is the dotted name in the last parentheses."""
    if "STYLE drc(full)" not in text:
        raise ReviewError("Magic did not run its full rules")
    counts = collections.Counter()
    for why in re.findall(r"^MARK \S+ \S+ \S+ \S+ (.*)$", text, re.M):
        named = re.search(r"\(([^()]*\.[^()]*)\)\s*$", why)
        counts[re.sub(r"\s+", "", named[1]) if named else why.strip()] += 1
    return dict(counts)


def klayout_counts(text, top=TOP):
    """Errors by rule from a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReviewError(f"unreadable KLayout report: {error}") from None
    if root.findtext("top-cell") != top or root.find("items") is None:
        raise ReviewError(f"the KLayout report is not one on {top}")
    counts = collections.Counter()
    for item in root.iterfind("items/item"):
        counts[item.findtext("category", "").strip("'\"")] += 1
    return dict(counts)


def clean(counts):
    magic, klayout = counts
    return sum(magic.values()) == 0 and sum(klayout.values()) == 0


def smallest_clean(results):
    """The smallest pitch with no error in either tool, or None."""
    passing = [pitch for pitch, counts in results.items() if clean(counts)]
    return min(passing) if passing else None


def table(results):
    lines = [f"{'pitch_um':>9} {'magic':>6} {'klayout':>8}  rules"]
    for pitch in sorted(results):
        magic, klayout = results[pitch]
        rules = [f"magic {rule} {count}" for rule, count in sorted(magic.items())]
        rules += [f"klayout {rule} {count}" for rule, count in sorted(klayout.items())]
        lines.append(f"{pitch:9.3f} {sum(magic.values()):6d} {sum(klayout.values()):8d}  "
                     + (", ".join(rules) or "clean"))
    return "\n".join(lines)


def three_slices(slice_gds, pitch, out, count=3):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(slice_gds))
    cell = layout.cell("slice")
    if cell is None:
        raise ReviewError(f"no cell slice in {slice_gds}")
    top = layout.create_cell(TOP)
    step = round(pitch / layout.dbu)
    if abs(step * layout.dbu - pitch) > 1e-9:
        raise ReviewError(f"pitch {pitch} is off the {layout.dbu} um grid")
    for k in range(count):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector((k - (count - 1) // 2) * step, 0))))
    layout.write(str(out))


def run_magic(gds, log):
    env = dict(os.environ, PITCH_GDS=str(gds), PITCH_CELL=TOP)
    rc = Path(os.environ["PDK_ROOT"]) / MAGIC_RC
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/pitch.tcl"],
                       stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, env=env, check=False)
    return magic_counts(Path(log).read_text())


def run_klayout(gds, report, log):
    deck = Path(os.environ["PDK_ROOT"]) / KLAYOUT_DECK
    report.unlink(missing_ok=True)
    switches = {"input": gds.resolve(), "report": report.resolve(), "top_cell": TOP, "thr": 1,
                "feol": 1, "beol": 1, "offgrid": 1}
    argv = ["klayout", "-b", "-r", str(deck)]
    for key, value in switches.items():
        argv += ["-rd", f"{key}={value}"]
    with open(log, "w") as handle:
        subprocess.run(argv, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, check=False)
    if not report.exists():
        raise ReviewError(f"KLayout left no report, see {log}")
    return klayout_counts(report.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slice", type=Path, default=Path("build/layout/slice.gds"))
    parser.add_argument("--out", type=Path, default=Path("build/layout/pitch"))
    parser.add_argument("--floorplan", type=Path, default=FLOORPLAN)
    parser.add_argument("pitches", nargs="+", type=float)
    args = parser.parse_args(argv)

    try:
        chosen = project_pitch(args.floorplan.read_text())
        args.out.mkdir(parents=True, exist_ok=True)
        results = {}
        for pitch in args.pitches:
            stem = args.out / f"slices_{pitch:.3f}".replace(".", "p")
            gds = stem.with_suffix(".gds")
            three_slices(args.slice, pitch, gds)
            magic = run_magic(gds, stem.with_suffix(".magic.log"))
            klayout = run_klayout(gds, stem.with_suffix(".lyrdb"), stem.with_suffix(".klayout.log"))
            results[pitch] = (magic, klayout)
            print(f"pitch {pitch:.3f} um: magic {sum(magic.values())}, klayout {sum(klayout.values())}", flush=True)
    except (OSError, ReviewError) as error:
        print(f"pitch_review: {error}", file=sys.stderr)
        return 1

    print(table(results))
    best = smallest_clean(results)
    print(f"smallest clean pitch tried: {best if best is None else f'{best:.3f} um'}")
    print(f"slice_pitch in {args.floorplan}: {chosen:.3f} um")

    if chosen not in results or not clean(results[chosen]):
        print("pitch_review: the floorplan's pitch is not among the clean pitches tried", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
