import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liens import cellsizes, extract, method, process, simulate, sizing
from liens import tech as techfile
from liens.primitives import DrawError

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizing" / "cim_column.toml"
COMMAND = "build/venv/bin/python sizing/cim_column.py"
VDD = 1.2
CORNER = "tt"
OBJECTIVE = "cin"
FIGURES = ("gm_ms", "gm_lumped_ms", "cgg_ff", "cgg_device_ff", "cgg_drawn_ff", "cgd_ff", "cdg_ff", "rg_ohm", "rs_ohm",
           "ft_ghz", "ft_lumped_ghz", "fmax_ghz", "gm_per_cin_ms_pf", "area_um2")

PULL_UP = ("Latch pull-up at the logic minimum. A write pulls its node low through the access device against it, "
           "so it is kept as weak as the rules allow.")
PULL_DOWN = ("Latch pull-down at the logic minimum. The cell reads through its own stack, so Q and QB never carry "
             "a read current and no read-stability ratio asks for more width.")
ACCESS = ("Write access at the logic minimum. At equal minimum size the n access device drives about three times "
          "the current of the p pull-up it writes against at tt, and only WWL sees its gate.")
LATCH = ("Sized by simulation with benches/comparator/latch_share.spice, which finds the input offset that a "
         "10 mV threshold shift of each device causes at 1.18, 1.0 and 0.8 V common mode (doc/comparator.rst).")
LATCH_N = ("Low-Vt latch n device, sized with the tail by simulation with benches/comparator/latch_share.spice and "
           "benches/comparator/offset_top.spice at vdd - 20 mV (doc/comparator.rst). Its low threshold lets it "
           "conduct while the input pair is still in saturation near the supply, so that the offset there leans far "
           "less on the lift that CLK's edge gives OP and ON.")
TAIL = ("Tail sized with the latch n devices by simulation with benches/comparator/latch_share.spice and "
        "benches/comparator/offset_top.spice at vdd - 20 mV (doc/comparator.rst). A weaker tail keeps TAIL higher "
        "and the pair's gate drive lower near the supply, which raises its gain before the latch n devices conduct "
        "and slows the decision.")
SET_RESET = ("Set-reset latch at twice the logic minimum width. It only holds DOUT, and its inputs load OP and ON "
             "alike.")
PAIR_BIAS = (0.78, 0.58)
PAIR_NOTE = ("liens size picks {pick}. The pair is drawn as a common centroid of two-finger units, AABBBBAA, "
             "with the source at both ends, which needs an even finger count of at least 4. Of those, {chosen} has "
             "the best gm per input capacitance, {shortfall:.1f} % under the pick.")
NAND = ("NAND2 at the logic minimum. It drives only the two gates of the output inverter on XEB, and a wider "
        "device would add load on X and on EVAL, which fans out to every row and reference driver.")


@dataclass(frozen=True)
class Fixed:
    device: str
    l: float
    width: float
    rule: str
    fingers: int = 1


@dataclass(frozen=True)
class Sized:
    device: str
    l: float
    width: float
    point: str
    objective: str = OBJECTIVE
    fingers: int = None
    note: str = None
    drawable: object = None


def common_centroid(fingers):
    """Whether the pair's units of two fingers with the source at both ends can draw a finger count."""
    return fingers >= 4 and fingers % 2 == 0


# the read stack's points come from V(RN); the driver output is taken at mid-swing
CELLS = {
    "cim_bitcell": {
        "MPL": Fixed("psvt", 0.15, 0.42, PULL_UP),
        "MPR": Fixed("psvt", 0.15, 0.42, PULL_UP),
        "MNL": Fixed("nsvt", 0.15, 0.42, PULL_DOWN),
        "MNR": Fixed("nsvt", 0.15, 0.42, PULL_DOWN),
        "MAL": Fixed("nsvt", 0.15, 0.42, ACCESS),
        "MAR": Fixed("nsvt", 0.15, 0.42, ACCESS),
        "MRU": Sized("nsvt", 1.0, 0.42, "upper"),
        "MRL": Sized("nsvt", 0.15, 0.42, "lower"),
    },
    "cim_refcell": {
        "MRU": Sized("nsvt", 1.0, 0.42, "upper"),
        "MRL": Sized("nsvt", 0.15, 0.42, "lower"),
    },
    "cim_comparator": {
        "MIP": Sized("nlvt", 1.0, 16.0, "pair", "gm_per_cin", 4, PAIR_NOTE, common_centroid),
        "MIN": Sized("nlvt", 1.0, 16.0, "pair", "gm_per_cin", 4, PAIR_NOTE, common_centroid),
        "MT": Fixed("nsvt", 0.15, 1.5, TAIL, 2),
        "MNP": Fixed("nlvt", 0.15, 4.0, LATCH_N, 4),
        "MNN": Fixed("nlvt", 0.15, 4.0, LATCH_N, 4),
        "MPP": Fixed("psvt", 0.15, 2.0, LATCH),
        "MPN": Fixed("psvt", 0.15, 2.0, LATCH),
        "MRP": Fixed("psvt", 0.15, 4.0, LATCH, 6),
        "MRN": Fixed("psvt", 0.15, 4.0, LATCH, 6),
        "MRXP": Fixed("psvt", 0.15, 4.0, LATCH, 2),
        "MRXN": Fixed("psvt", 0.15, 4.0, LATCH, 2),
        **{name: Fixed("psvt" if name[-1] in "12" else "nsvt", 0.15, 0.84, SET_RESET)
           for name in ("MSA1", "MSA2", "MSA3", "MSA4", "MSB1", "MSB2", "MSB3", "MSB4")},
    },
    "cim_rowdrv": {
        "MPX": Fixed("psvt", 0.15, 0.42, NAND),
        "MPE": Fixed("psvt", 0.15, 0.42, NAND),
        "MNE": Fixed("nsvt", 0.15, 0.42, NAND),
        "MNX": Fixed("nsvt", 0.15, 0.42, NAND),
        "MPO": Sized("psvt", 0.15, 0.42, "output p"),
        "MNO": Sized("nsvt", 0.15, 0.42, "output n"),
    },
}


def read_stack_point(folder):
    """V(RN) and the stack current at tt with RBL, Q and RWL at vdd, schematic level."""
    lines = [*simulate.kit_header(CORNER, sizing.HEADER_TEMP, {}),
             "XMRU rbl q rn 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1",
             "XMRL rn rwl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1",
             f"VRBL rbl 0 {VDD:g}", f"VQ q 0 {VDD:g}", f"VRWL rwl 0 {VDD:g}",
             ".control", "op", "print v(rn) i(vrbl)", ".endc", ".end"]
    log = simulate.run("\n".join(lines) + "\n", folder)
    printed = dict(re.findall(r"^(v\(rn\)|i\(vrbl\)) = (\S+)$", log, re.M | re.I))
    try:
        rn, current = float(printed["v(rn)"]), -float(printed["i(vrbl)"])
    except (KeyError, ValueError):
        raise simulate.SimulateError(f"no V(RN) or I(VRBL) in {Path(folder) / 'ngspice.out'}") from None
    if not 0 < rn < VDD / 2 or not current > 0:
        raise simulate.SimulateError(f"V(RN) = {rn:g} V and I(RBL) = {current:g} A are not a conducting read stack")
    return rn, current


def biases(rn):
    upper = round(VDD - rn, 3)
    return {"upper": (upper, upper), "lower": (VDD, round(rn, 3)),
            "output n": (VDD / 2, VDD / 2), "output p": (-VDD / 2, -VDD / 2), "pair": PAIR_BIAS}


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, bool) or not isinstance(item, (int, float)):
        raise TypeError(f"no TOML form for {item!r}")
    return str(item) if isinstance(item, int) else repr(float(item))


def document(rn, current, picks, tech):
    lines = [f"# Written by {COMMAND}; do not edit by hand.",
             "# Change the script and run it again. Figures are liens size predictions at tt, 27 C.", "",
             f"[{cellsizes.READ_STACK}]", f"corner = {value(CORNER)}", f"temp_c = {sizing.HEADER_TEMP}",
             f"vdd = {value(VDD)}", f"rn_v = {value(round(rn, 4))}", f"current_ua = {value(round(current * 1e6, 2))}"]
    for cell, instances in CELLS.items():
        for name, item in instances.items():
            spec = tech.devices[item.device]
            lines += ["", f"[{cell}.{name}]", f"device = {value(item.device)}", f"model = {value(spec['model'])}",
                      f"l_um = {value(item.l)}"]
            if isinstance(item, Fixed):
                lines += [f"w_um = {value(item.width)}", f"fingers = {item.fingers}", f"rule = {value(item.rule)}"]
                continue
            request, rows, chosen = picks[cell, name]
            row = rows[chosen]
            if item.fingers is not None:
                matching = [candidate for candidate in rows if candidate["fingers"] == item.fingers]
                if len(matching) != 1:
                    raise cellsizes.SizesError(f"{cell}.{name}: liens size has no fingering of {item.fingers}")
                row = matching[0]
            if item.drawable is not None:
                drawable = [candidate for candidate in rows if item.drawable(candidate["fingers"])]
                best = drawable[sizing.pick(drawable, item.objective)] if drawable else None
                if best is not row:
                    raise cellsizes.SizesError(f"{cell}.{name}: {item.fingers} fingers is not the best fingering "
                                               f"that the layout can draw")
            lines += [f"w_um = {value(row['unit_width_um'])}", f"fingers = {value(row['fingers'])}",
                      f"objective = {value(item.objective)}", f"bias = {value([request.vgs, request.vds])}",
                      f"candidates = {len(rows)}"]
            if item.note:
                figure, _ = sizing.OBJECTIVES[item.objective]
                note = item.note.format(pick=f"{rows[chosen]['fingers']} x {rows[chosen]['unit_width_um']:g} um",
                                        chosen=f"{row['fingers']} x {row['unit_width_um']:g} um",
                                        shortfall=100 * (1 - row[figure] / rows[chosen][figure]))
                lines.append(f"note = {value(note)}")
            lines += [f"{figure} = {value(row[figure])}" for figure in FIGURES]
    return "\n".join(lines) + "\n"


def announcer(label):
    def progress(line, **options):
        print(f"cim_column.py: {label}: {line}", flush=True)

    return progress


def write(cache, jobs, output=OUTPUT):
    start = time.monotonic()
    tech = techfile.load()

    # operating point of the read stack
    rn, current = read_stack_point(cache / "read_stack")
    print(f"cim_column.py: V(RN) = {rn * 1e3:.1f} mV, I(RBL) = {current * 1e6:.2f} uA at {CORNER}", flush=True)
    points = biases(rn)

    # one liens size run per distinct request
    requests = {}
    for cell, instances in CELLS.items():
        for name, item in instances.items():
            if isinstance(item, Sized):
                requests[cell, name] = (sizing.Request(item.device, item.l, item.width, *points[item.point]),
                                        item.objective)
    distinct = sorted(set(requests.values()), key=lambda pair: (pair[0].device, pair[0].l, pair[0].vgs))
    for request, objective in distinct:
        sizing.check(request, objective)

    results = {}
    for request, objective in distinct:
        progress = announcer(f"{request.device} L = {request.l:g} at {request.vgs:g}, {request.vds:g} V")
        rows, chosen, state = sizing.size(request, objective, cache, jobs, progress)
        progress(f"{len(rows)} candidates, {state}")
        results[request, objective] = rows, chosen
    picks = {key: (job[0], *results[job]) for key, job in requests.items()}

    # written, then read back as the comparison reads it
    text = document(rn, current, picks, tech)
    cellsizes.parse_sizing(text, "the written sizing")
    sizing.write_whole(output, text)
    print(f"cim_column.py: wrote {output} in {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write {OUTPUT.relative_to(ROOT)} with liens size")
    parser.add_argument("--cache", default="build/size", help="liens size cache folder (default build/size)")
    parser.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))),
                        help="extraction workers of each request (default: up to 4)")
    parser.add_argument("--out", type=Path, default=OUTPUT,
                        help=f"the sizing file to write (default {OUTPUT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        with process.terminate_as_interrupt():
            write(Path(args.cache), args.jobs, args.out)
    except (sizing.SizeError, extract.ExtractError, method.MethodError, simulate.SimulateError, DrawError,
            cellsizes.SizesError, techfile.TechError, OSError) as error:
        print(f"cim_column.py: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, process.Terminated):
        print("cim_column.py: interrupted; its tools are ended and the sizing file is unchanged", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
