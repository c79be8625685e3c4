from pathlib import Path

from liens import structures, study


def main():
    folder = Path(__file__).parent
    for device in study.DEVICES:
        path = folder / f"{study.sweep_name(device)}.spice"
        path.write_text(structures.sweep_netlist(device))
        print(f"wrote {path}")
    for device in structures.ringless_devices():
        path = folder / f"{structures.ringless_name(device)}.spice"
        path.write_text(structures.ringless_netlist(device))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
