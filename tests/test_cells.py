import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from liens import ngspice as liens_ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/cim_column.toml"
LIMITS = ROOT / "signoff/cim_column.limits.toml"
CORNER = "tt"

# simulated over hand, allowed either way
ENERGY_BAND = 1.5
CURRENT_BAND = 1.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def within(simulated, hand, band):
    """Whether simulated lies within a factor band of hand, either way."""
    if not (hand > 0 and simulated > 0 and band > 1):
        raise ValueError(f"can't compare {simulated} with {hand} in a band of {band}")
    return 1 / band <= simulated / hand <= band


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"{LIMITS.name} has no corner {name}")


def summary(output, bench, label):
    """The figures on the summary line that signoff sim prints for one run."""
    lines = [line for line in output.split("\n") if line.startswith(f"{bench} {label}: ")]
    if len(lines) != 1:
        raise ValueError(f"no summary line for {bench} {label}")
    figures = {}
    for word in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if not match:
            raise ValueError(f"unread figure {word!r}")
        figures[match[1]] = float(match[2])
    return figures


def extracted_run(bench, folder):
    """Run a bench at CORNER on the extracted cells. Returns its figures and its run folder."""
    out = folder / f"signoff_{bench}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert "Extracted netlists" in done.stdout, f"a cell of {bench} has no layout, so the run is not extracted:\n{text}"
    return summary(done.stdout, bench, CORNER), out / "spec" / bench / CORNER


def ngspice(folder, title, body):
    """Run a deck at CORNER with the kit's models, one thread. Returns the numbers that it printed, by name."""
    conditions = corner(CORNER)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = [*liens_ngspice.library_section(library, conditions["process"]), f".temp {conditions['temp']}",
              f".param vdd={conditions['vdd']}"]
    log = liens_ngspice.run("\n".join([title, *header, body, ".end"]) + "\n", folder, timeout=120)
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(?:\w+\.)?(\w+) = ({NUMBER})$", log)}


def subcircuit(path, name):
    """Devices (name, nodes d g s b, model, parameters) and capacitors (a, b, farads) of one .subckt."""
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text)
    if not found:
        raise ValueError(f"{path} has no .subckt {name}")
    devices, capacitors = [], []
    for line in found[1].split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append((words[0], [word.lower() for word in words[1:5]], words[5], settings))
        elif words[0][0] in "Cc":
            capacitors.append((words[1].lower(), words[2].lower(), float(words[3])))
    return devices, capacitors


def wiring_farads(capacitors, net):
    total = sum(farads for a, b, farads in capacitors if net in (a, b) and a != b)
    if not any(net in (a, b) for a, b, _ in capacitors):
        raise ValueError(f"no wiring capacitor on {net}")
    return total


def coupling_farads(capacitors, net, other):
    total = sum(farads for a, b, farads in capacitors if {a, b} == {net, other})
    if not total:
        raise ValueError(f"no wiring capacitor between {net} and {other}")
    return total


def load_farads(folder, devices, capacitors, net):
    """Wiring on NET plus, from the kit's model, the gates that it drives and the junctions on it.

    Each gate's Cgg and each junction's capacitance is the mean of two operating
    points, NET at 0 and NET at vdd, the ends of its swing. The other terminals sit
    at the device's own rail, where it is the source, so a gate is read with Vds = 0
    and a junction's device is off.
    """
    gates = [device for device in devices if device[1][1] == net]
    junctions = [device for device in devices if net in (device[1][0], device[1][2])]
    if not gates:
        raise ValueError(f"{net} drives no gate")

    lines, reads = ["vhigh high 0 {vdd}"], []
    for kind, chosen in (("gate", gates), ("junction", junctions)):
        for index, (_, nodes, model, settings) in enumerate(chosen):
            rail = "high" if "pfet" in model else "0"
            for level in ("0", "high"):
                instance = f"x{kind}{index}{level}"
                if kind == "gate":
                    pins, value = [rail, level, rail, rail], "cgg"
                else:
                    pins = [level if node == net else rail for node in nodes[:3]] + [rail]
                    pins[1] = rail
                    value = "capbd" if nodes[0] == net else "capbs"
                parameters = " ".join(f"{key}={settings[key]}" for key in settings)
                lines.append(f"{instance} {' '.join(pins)} {model} {parameters}")
                reads.append((f"{kind}{index}{level}", f"@m.{instance}.m{model}[{value}]"))
    control = ["op"] + [f"let {label} = {vector}" for label, vector in reads] + ["print " + " ".join(label for label, _ in reads)]
    printed = ngspice(folder / net, f"load of {net}", "\n".join(lines + [".control", *control, ".endc"]))

    def mean(kind, count):
        return sum((printed[f"{kind}{index}0"] + printed[f"{kind}{index}high"]) / 2 for index in range(count))

    wire = wiring_farads(capacitors, net)
    gate, junction = mean("gate", len(gates)), mean("junction", len(junctions))
    print(f"{net}: wiring {wire * 1e15:.3f} fF, {len(gates)} gates {gate * 1e15:.3f} fF, "
          f"{len(junctions)} junctions {junction * 1e15:.3f} fF")
    return wire + gate + junction


# comparison

def test_band_holds_just_inside_either_way():
    assert within(1.49, 1, 1.5)
    assert within(1, 1.49, 1.5)


def test_band_fails_just_outside_either_way():
    assert not within(1.51, 1, 1.5)
    assert not within(1, 1.51, 1.5)


def test_band_refuses_what_it_cannot_compare():
    for simulated, hand in ((1, 0), (0, 1), (1, -1), (math.nan, 1)):
        with pytest.raises(ValueError):
            within(simulated, hand, 1.5)


def test_garbled_summary_fails():
    with pytest.raises(ValueError):
        summary("drive tt: e_rowdrv_fj=none, t_rwl_ps=330\n", "drive", "tt")
    with pytest.raises(ValueError):
        summary("drive ss_cold: e_rowdrv_fj=12\n", "drive", "tt")


def test_net_without_wiring_fails():
    with pytest.raises(ValueError):
        wiring_farads([("rwl0", "vss", 1e-15)], "xd0_xeb")
    with pytest.raises(ValueError):
        coupling_farads([("rwl0", "vss", 1e-15)], "rwl0", "xd0_xeb")


# row driver energy against C V^2

def test_row_driver_energy_matches_its_extracted_load(tmp_path):
    figures, run = extracted_run("drive", tmp_path)
    devices, capacitors = subcircuit(run / "cells.spice", "cim_tile16")
    vdd = corner(CORNER)["vdd"]

    # One operation charges RWL0 from VDD as EVAL rises, and XEB as EVAL falls.
    farads = sum(load_farads(tmp_path, devices, capacitors, net) for net in ("rwl0", "xd0_xeb"))

    # A wire between two nets that swing in opposite directions draws 2 C V at each edge it is charged on.
    # RWL0 and XEB take it at both edges, XEB and EVAL at one, and each net above counted it once.
    opposed = 2 * coupling_farads(capacitors, "rwl0", "xd0_xeb") + coupling_farads(capacitors, "xd0_xeb", "eval")
    hand_fj = (farads + opposed) * vdd**2 * 1e15
    simulated_fj = figures["e_rowdrv_fj"]
    print(f"opposed swings {opposed * 1e15:.3f} fF")
    print(f"hand: {(farads + opposed) * 1e15:.3f} fF x ({vdd} V)^2 = {hand_fj:.3f} fJ; simulated {simulated_fj:.3f} fJ")

    assert within(simulated_fj, hand_fj, ENERGY_BAND), (simulated_fj, hand_fj)
    assert not within(simulated_fj, 2 * hand_fj, ENERGY_BAND)
    assert not within(simulated_fj, hand_fj / 2, ENERGY_BAND)


# read current against the plain stack

PLAIN_STACKS = """
vhigh high 0 {vdd}
vhalf half 0 {vdd/2}
vread_planned rbl_planned 0 {vdd}
xupper_planned rbl_planned high upper_planned 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xlower_planned upper_planned high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vhalf_planned rbl_half_planned 0 {vdd}
xupper_half_planned rbl_half_planned high upper_half_planned 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xlower_half_planned upper_half_planned half 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vhalf_swapped rbl_half_swapped 0 {vdd}
xupper_half_swapped rbl_half_swapped half upper_half_swapped 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
xlower_half_swapped upper_half_swapped high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
op
let read_ua = -i(vread_planned)*1e6
let half_ua = -i(vhalf_planned)*1e6
let swapped_half_ua = -i(vhalf_swapped)*1e6
print read_ua half_ua swapped_half_ua
.endc
"""


def test_read_current_matches_the_plain_stack(tmp_path):
    figures, _ = extracted_run("read", tmp_path)
    plain = ngspice(tmp_path / "plain", "plain read stacks", PLAIN_STACKS)
    print(f"extracted {figures['i_read_ua']} uA, {figures['i_read_half_ua']} uA at half rwl; "
          f"plain {plain['read_ua']:.5g} uA, {plain['half_ua']:.5g} uA, swapped {plain['swapped_half_ua']:.5g} uA")

    assert within(figures["i_read_ua"], plain["read_ua"], CURRENT_BAND)
    assert within(figures["i_read_half_ua"], plain["half_ua"], CURRENT_BAND)
    assert not within(figures["i_read_half_ua"], plain["swapped_half_ua"], CURRENT_BAND)
