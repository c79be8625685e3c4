import argparse
import sys
from pathlib import Path

from liens import structures, study


def main():
    parser = argparse.ArgumentParser(
        description="write the GDS of the finger-study sweeps of the named devices and of every ringless structure")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("devices", nargs="*", metavar="device",
                        help=f"sweeps of each of {', '.join(study.DEVICES)} (default: all)")
    args = parser.parse_args()
    if not args.out.strip():
        parser.exit(2, f"{parser.prog}: error: --out names no folder\n")
    unknown = [device for device in args.devices if device not in study.DEVICES]
    if unknown:
        parser.error(f"unknown device {', '.join(unknown)}; the study has {', '.join(study.DEVICES)}")
    folder = Path(args.out)
    if folder.exists() and not folder.is_dir():
        parser.error(f"--out {folder} is a file, not a folder")
    folder.mkdir(parents=True, exist_ok=True)
    built = [structures.sweep_layout(device) for device in dict.fromkeys(args.devices or study.DEVICES)]
    built += [structures.ringless_layout(device) for device in structures.ringless_devices()]
    for layout, top in built:
        path = folder / f"{top.name}.gds"
        layout.write(str(path))
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
