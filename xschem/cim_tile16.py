from itertools import count
from pathlib import Path

ROWS = 16
PITCH = 300
FOLDER = Path(__file__).resolve().parent
STAMP = "written by xschem/cim_tile16.py"
HEAD = f"v {{xschem version=3.4.7 file_version=1.2\n* {STAMP}\n}}\nG {{}}\n"


def ports():
    inputs = [f"X{row}" for row in range(ROWS)] + [f"WWL{row}" for row in range(ROWS)] + ["EVAL"]
    return inputs, ["WBL", "WBLB", "RBL"], ["VDD", "VSS"]


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = count(1)

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip=0, symbol="lab_pin"):
        self.lines.append(f"C {{devices/{symbol}.sym}} {x} {y} 0 {flip} {{name=l{next(self.labels)} lab={net}}}")

    def stub(self, x, y, dx, dy, net):
        """A short wire from an instance pin with a net label at its far end."""
        self.wire(x, y, x + dx, y + dy, net)
        self.label(x + dx, y + dy, net, flip=1 if dx > 0 else 0)

    def row(self, index):
        y = PITCH * index
        driver, cell = 400, 800
        self.lines.append(f"C {{cim_rowdrv.sym}} {driver} {y} 0 0 {{name=XD{index}}}")
        self.lines.append(f"C {{cim_bitcell.sym}} {cell} {y} 0 0 {{name=XC{index}}}")

        # row driver, pins as in cim_rowdrv.sym
        self.stub(driver - 80, y - 20, -40, 0, f"X{index}")
        self.stub(driver - 80, y + 20, -40, 0, "EVAL")
        self.stub(driver, y - 60, 0, -20, "VDD")
        self.stub(driver, y + 60, 0, 40, "VSS")

        # read word line
        self.wire(driver + 80, y + 20, cell - 80, y + 20, f"RWL{index}")
        self.label((driver + cell) // 2, y + 20, f"RWL{index}", symbol="lab_wire")

        # bit cell, pins as in cim_bitcell.sym
        self.stub(cell - 80, y - 20, -40, 0, f"WWL{index}")
        self.stub(cell + 80, y - 40, 40, 0, "WBL")
        self.stub(cell + 80, y, 40, 0, "WBLB")
        self.stub(cell + 80, y + 40, 40, 0, "RBL")
        self.stub(cell, y - 80, 0, -20, "VDD")
        self.stub(cell, y + 80, 0, 40, "VSS")


def schematic():
    inputs, bitlines, supplies = ports()
    sheet = Sheet()
    sheet.lines.append(f"T {{{STAMP}}} -400 -240 0 0 0.4 0.4 {{}}")
    for number, net in enumerate(inputs):
        sheet.lines.append(f"C {{devices/ipin.sym}} -200 {40 * number} 0 0 {{name=p{number + 1} lab={net}}}")
    for number, net in enumerate(bitlines + supplies, start=len(inputs)):
        sheet.lines.append(f"C {{devices/iopin.sym}} -240 {40 * number} 0 0 {{name=p{number + 1} lab={net}}}")
    for index in range(ROWS):
        sheet.row(index)
    return HEAD + "K {}\nV {}\nS {}\nE {}\n" + "\n".join(sheet.lines) + "\n"


def symbol():
    inputs, bitlines, supplies = ports()
    half = 10 * len(inputs) + 20
    pins = []
    for number, net in enumerate(inputs):
        pins.append((net, "in", -120, 20 * number - 10 * (len(inputs) - 1)))
    for number, net in enumerate(bitlines):
        pins.append((net, "inout", 120, 20 * (number - 1)))
    pins.append((supplies[0], "inout", 0, -half - 20))
    pins.append((supplies[1], "inout", 0, half + 20))

    lines = [
        f"L 4 -100 {-half} 100 {-half} {{}}",
        f"L 4 100 {-half} 100 {half} {{}}",
        f"L 4 100 {half} -100 {half} {{}}",
        f"L 4 -100 {half} -100 {-half} {{}}",
    ]
    for net, direction, x, y in pins:
        if x:
            lines.append(f"L 4 {x} {y} {100 if x > 0 else -100} {y} {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {half if y > 0 else -half} {{}}")
    # the pin boxes in port order, which xschem keeps for the subcircuit
    for net, direction, x, y in pins:
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
    for net, direction, x, y in pins:
        if x < 0:
            lines.append(f"T {{{net}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            lines.append(f"T {{{net}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
        elif y < 0:
            lines.append(f"T {{{net}}} 0 {-half + 4} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            lines.append(f"T {{{net}}} 0 {half - 16} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{@name}} -100 {-half - 20} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@symname}} -100 {half + 4} 0 0 0.2 0.2 {{}}")
    kind = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n'
    return HEAD + kind + "V {}\nS {}\nE {}\n" + "\n".join(lines) + "\n"


def main():
    for suffix, text in ((".sch", schematic()), (".sym", symbol())):
        path = FOLDER / f"cim_tile16{suffix}"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
