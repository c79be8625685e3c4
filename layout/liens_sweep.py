import argparse
from pathlib import Path

from liens import structures, study


def main():
    parser = argparse.ArgumentParser(description="write the GDS of the finger-study test structures")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("devices", nargs="*", default=list(study.DEVICES))
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in args.devices:
        layout, top = structures.sweep_layout(device)
        path = folder / f"{top.name}.gds"
        layout.write(str(path))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
