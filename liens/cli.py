import argparse
import json
import os
import sys
import time
from pathlib import Path

from liens import study


def cores():
    return len(os.sched_getaffinity(0))


def run_study(args):
    devices = args.devices or list(study.DEVICES)
    unknown = [device for device in devices if device not in study.LENGTHS]
    if unknown:
        print(f"liens study: unknown device {', '.join(unknown)}; the study has {', '.join(study.DEVICES)}",
              file=sys.stderr)
        return 2
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = args.jobs or cores()
    print(f"liens study: {len(devices)} devices x {len(study.UNIT_WIDTHS)} unit widths, {jobs} workers", flush=True)
    start = time.monotonic()
    rows = study.run_extraction(devices, folder / "extract", jobs)
    (folder / "extraction.json").write_text(json.dumps(rows, indent=1) + "\n")
    text = study.table(rows)
    (folder / "extraction.txt").write_text(text)
    print(text, end="")
    print(f"liens study: extraction of {len(rows)} points took {time.monotonic() - start:.1f} s;"
          f" table in {folder / 'extraction.txt'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liens", description="LIENS: MOS primitives sized from extracted layout")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("study", help="draw and extract every device of the finger study")
    command.add_argument("devices", nargs="*", help=f"devices to run (default: {' '.join(study.DEVICES)})")
    command.add_argument("--out", default="build/study", help="output folder (default build/study)")
    command.add_argument("--jobs", type=int, default=0, help="workers (default: one a core)")
    command.set_defaults(run=run_study)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
