#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
OWN = ROOT / "signoff" / "lna.toml"  # the project's own rows, such as latch


class SummaryError(RuntimeError):
    pass


def rows(path=LIMITS, own=OWN):
    """{row: (figure, 'min' or 'max', bound)} of the binding rows of the specification table and of the project's
    own rows in signoff/lna.toml."""
    entries = []
    for source in (path, own):
        try:
            entries += tomllib.loads(Path(source).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise SummaryError(f"{source}: not readable: {err}") from None
    found = {}
    for row in entries:
        if row.get("stretch"):
            continue
        bound = "min" if "min" in row else "max"
        found[row["name"]] = (row["figure"], bound, float(row[bound]))
    return found


FIGURE = re.compile(r"^(\w+) = ([-+.\deE]+|nan|-?inf)\s*$", re.M)


def worst(folders, limits):
    """The worst value of every row over the runs of signoff sim folders, with the run where it was read. A run's
    figures are the lines 'name = number' of its deck's log and its post script's log."""
    found = {}
    runs = 0
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise SummaryError(f"{folder}: no spec folder of a signoff sim run")
        for log in sorted(spec.glob("*/*/run.log")):
            bench, point = log.parent.parent.name, log.parent.name
            runs += 1
            text = log.read_text()
            post = log.parent / "post.log"
            if post.is_file():
                text += post.read_text()
            figures = {f"{bench}.{name}": value for name, value in FIGURE.findall(text)}
            for row, (figure, bound, _) in limits.items():
                if figure not in figures:
                    continue
                try:
                    value = float(figures[figure])
                except ValueError:
                    raise SummaryError(f"{log}: {figure} is not a number") from None
                if not math.isfinite(value):
                    raise SummaryError(f"{log}: {figure} is {value}")
                best = found.get(row)
                if best is None or (value < best[0] if bound == "min" else value > best[0]):
                    found[row] = (value, point)
    if runs == 0:
        raise SummaryError(f"no run in {', '.join(str(folder) for folder in folders)}")
    return found


# START-UP DEVICES
DEVICE = re.compile(r"^ramp (\S+) mos (\S+) vmax (\S+)$")


def device_worst(folders):
    """{device: (largest voltage between two of its terminals during the ramps, point, ramp)} over the startup
    runs of signoff sim folders, from the bench's 'ramp R mos NAME vmax V' lines. Folders of other benches are
    passed over; no startup run in any folder, a run without such lines or a value that is not a finite number
    fails."""
    found = {}
    logs = [log for folder in folders for log in sorted((Path(folder) / "spec" / "startup").glob("*/run.log"))]
    if not logs:
        raise SummaryError(f"no startup run in {', '.join(str(folder) for folder in folders)}")
    for log in logs:
        point = log.parent.name
        lines = [line.strip() for line in log.read_text().splitlines() if " mos " in line and line.startswith("ramp ")]
        if not lines:
            raise SummaryError(f"{log}: no lv MOS voltage")
        for line in lines:
            match = DEVICE.match(line)
            try:
                value = float(match[3]) if match else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SummaryError(f"{log}: unreadable line {line!r}")
            name = match[2].split(".")[-1]
            if name not in found or value > found[name][0]:
                found[name] = (value, point, match[1])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst figure of every binding row over signoff sim runs.")
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--devices", action="store_true",
                        help="also the largest voltage of every lv MOS during the startup bench's ramps")
    args = parser.parse_args(argv)
    try:
        devices = device_worst(args.folders) if args.devices else {}
        limits = rows(args.limits)
        found = worst(args.folders, limits)
    except SummaryError as err:
        print(f"attempt_summary: ERROR {err}", file=sys.stderr)
        return 2
    for name, (figure, bound, limit) in limits.items():
        if name not in found:
            print(f"{name}: not measured")
            continue
        value, where = found[name]
        margin = value - limit if bound == "min" else limit - value
        verdict = "met" if margin >= 0 else "missed"
        print(f"{name}: {value:.4g} at {where}, {verdict} by {abs(margin):.3g} against {bound} {limit:g}")
    for name, (value, point, ramp) in sorted(devices.items(), key=lambda item: -item[1][0]):
        print(f"startup device {name}: {value:.3f} V at {point}, ramp {ramp} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
