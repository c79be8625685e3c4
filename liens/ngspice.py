import os
import re
import shutil
from pathlib import Path

from liens import process

TIMEOUT = 1800
ROOT = Path(__file__).resolve().parents[1]

# signoff's start-up file, so that a seed draws the same mismatch here as in signoff sim.
# ngbehavior=hsa also bins a multi-finger device by its finger width, not its total width.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

ERRORS = re.compile(
    r"^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*could not find a valid modelname.*|.*singular matrix.*"
    r"|.*timestep too small.*|.*no such vector.*|.*unknown (?:device|parameter|subckt).*)$",
    re.I | re.M,
)
KIT_MODEL = re.compile(r"\bsky130_fd_pr__\w+", re.I)
RATING = re.compile(r"_g?(\d+)v(\d+)")
SECTION_LINE = re.compile(r"^\.(lib|include)\s+(\"[^\"]*\"|'[^']*'|\S+)(?:\s+(\S+))?", re.I)


class NgspiceError(RuntimeError):
    pass


def spiceinit(model_check=False):
    settings = [line for line in SPICEINIT if model_check is False or line != "set ng_nomodcheck"]
    return "\n".join([*settings, f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


def run(text, folder, timeout=TIMEOUT, ngspice="ngspice", deck="deck.spice", log="ngspice.out", error=NgspiceError,
        model_check=False):
    """Run a deck in batch mode on one thread in its own folder with signoff's settings; return ngspice's log.

    model_check=True leaves out ng_nomodcheck, so that ngspice stops on a model card that
    its parameter check refuses, as the drawer's refused windows need. A missing ngspice
    or stdbuf, a folder that is a file or cannot be made, a time-out, a non-zero exit and
    an error line in the log raise error.
    """
    if shutil.which(ngspice) is None:
        raise error(f"ngspice is not on PATH ({ngspice!r}); LIENS simulates with ngspice")
    if shutil.which("stdbuf") is None:
        raise error("stdbuf is not on PATH; ngspice runs under it, as in signoff")
    folder = Path(folder).resolve()
    if folder.exists() and not folder.is_dir():
        raise error(f"the simulation folder {folder} is a file")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as problem:
        raise error(f"the simulation folder {folder} cannot be made: {problem.strerror}") from None
    log = folder / log
    for old in [*folder.glob("*.raw"), log]:
        old.unlink(missing_ok=True)
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(model_check))

    # Without line buffering, a message on stderr can land inside a printed number.
    command = ["stdbuf", "-oL", ngspice, "-b", deck]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    status, output = process.run_logged(command, folder, log, timeout, error, "ngspice", env=environment)
    if status != 0:
        raise error(f"ngspice exited {status}; see {log}")
    problem = ERRORS.search(output)
    if problem:
        raise error(f"ngspice reported {problem.group(1).strip()!r}; see {log}")
    return output


def library_section(library, section):
    """The cards of one section of a model library, its .lib calls written out and every .include with a whole path.

    ngspice takes about 8 s to find a section through .lib in the kit's library and
    0.3 s to read the same cards written out, which is also how signoff loads them.
    """
    library = Path(library)
    try:
        text = library.read_text(errors="replace")
    except OSError as problem:
        raise NgspiceError(f"the model library {library} cannot be read: {problem.strerror}") from None
    found = re.search(rf"(?ms)^\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^\.endl", text)
    if not found:
        raise NgspiceError(f"the model library {library} has no section {section}")
    lines = []
    for line in found.group(1).splitlines():
        line = line.strip()
        words = SECTION_LINE.match(line)
        if words and words.group(1).lower() == "lib":
            if not words.group(3):
                raise NgspiceError(f"{library}: section {section} calls a library without a section: {line}")
            lines += library_section(library.parent / words.group(2).strip("\"'"), words.group(3))
        elif words:
            lines.append(f'.include "{(library.parent / words.group(2).strip(chr(34) + chr(39))).resolve()}"')
        elif line.startswith("."):
            lines.append(line)
    return lines


def rated_supply(text):
    """(volts, model) of the least rated kit device that a netlist names, 1.8 V for ..._01v8; None where none is rated."""
    found = []
    for model in set(KIT_MODEL.findall(text)):
        rating = RATING.search(model)
        if rating:
            found.append((int(rating[1]) + int(rating[2]) / 10 ** len(rating[2]), model))
    return min(found, default=None)


def main(argv=None):
    import argparse
    import sys

    from liens import tech as techfile

    parser = argparse.ArgumentParser(prog="python -m liens.ngspice",
                                     description="ngspice with signoff's settings, for decks outside the package")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("library", help="print a section of the kit's model library, written out")
    command.add_argument("section")
    command = commands.add_parser("run", help="run a deck in its own folder and print ngspice's log")
    command.add_argument("deck", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.command == "library":
            library = techfile.kit_file("libs.tech/combined/sky130.lib.spice", "the kit's model library")
            print("\n".join(library_section(library, args.section)))
        else:
            if not args.deck.is_file():
                raise NgspiceError(f"no deck {args.deck}")
            deck = args.deck.resolve()
            print(run(deck.read_text(), deck.parent, deck=f"{deck.stem}.run.spice", log=f"{deck.stem}.log"), end="")
    except (NgspiceError, techfile.TechError) as error:
        print(f"liens.ngspice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
