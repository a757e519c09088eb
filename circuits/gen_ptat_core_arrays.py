#!/usr/bin/env python3
"""Type out the bipolar units and rppd strings of ptat_core.sch.

Everything from the Q1 note down is rewritten in place; the lines above it are
typed by hand and kept as they are.
"""
import pathlib

SCHEMATIC = pathlib.Path(__file__).with_name("ptat_core.sch")
MARKER = "T {Q1, one unit"
UNIT = 16                       # npn13G2 instances a unit, each with its own mismatch draw
KR_UNITS = 35                   # plus a half unit of two in parallel
R_UNITS = 5

NPN_FORMAT = 'format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"'
RPPD = "w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1"


def label(name, x, y, net, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}"


def note(text, x, y):
    return f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}"


def npn_array(lines, prefix, count, net, x0, y0):
    for i in range(count):
        x = x0 + 100 * (i % 16)
        y = y0 + 100 * (i // 16)
        lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 "
                     f"{{name={prefix}_{i + 1} model=npn13G2 spiceprefix=X Nx=1 {NPN_FORMAT}}}")
        lines.append(label(f"l{prefix.lower()}_{4 * i + 1}", x + 20, y - 30, net, 1))
        lines.append(label(f"l{prefix.lower()}_{4 * i + 2}", x - 20, y, net))
        lines.append(label(f"l{prefix.lower()}_{4 * i + 3}", x + 20, y + 30, "VSS", 1))
        lines.append(label(f"l{prefix.lower()}_{4 * i + 4}", x + 20, y, "VSS", 1))


def resistor(lines, name, x, y, top, bottom):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} {RPPD}}}")
    lines.append(label(f"l{name.lower()}_1", x, y - 30, top))
    lines.append(label(f"l{name.lower()}_2", x, y + 30, bottom))


def arrays():
    lines = [note("Q1, one unit of 16 instances on VA", -20, 20)]
    npn_array(lines, "Q1", UNIT, "VA", 0, 100)

    lines.append(note("Q2, eight units, 128 instances for a density ratio of 8", -20, 220))
    npn_array(lines, "Q2", 8 * UNIT, "q2", 0, 300)

    lines.append(note("Q3, one unit of 16 instances under kR", 1780, 20))
    npn_array(lines, "Q3", UNIT, "q3", 1800, 100)

    lines.append(note("R, five rppd units of 1.1 kOhm", -20, 1220))
    nodes = ["VB"] + [f"RSEG{i}" for i in range(1, R_UNITS)] + ["q2"]
    for i in range(R_UNITS):
        resistor(lines, f"R{i + 1}", 80 * i, 1300, nodes[i], nodes[i + 1])

    lines.append(note("kR, 35.5 units, k = 7.1 puts VBG_RAW at the zero-TC point of the 16-instance units", 480, 1220))
    lines.append(note("The half unit is two units in parallel, so every segment keeps the unit's geometry.", 480, 1240))
    nodes = ["VBG_RAW"] + [f"KSEG{i}" for i in range(1, KR_UNITS + 1)]
    for i in range(KR_UNITS):
        resistor(lines, f"RK{i + 1}", 500 + 80 * (i % 18), 1300 + 150 * (i // 18), nodes[i], nodes[i + 1])
    for j in range(2):
        resistor(lines, f"RKH{j + 1}", 500 + 80 * (17 + j), 1450, nodes[-1], "q3")
    return lines


def main():
    text = SCHEMATIC.read_text().split("\n")
    head = []
    for line in text:
        if line.startswith(MARKER):
            break
        head.append(line)
    while head and head[-1] == "":
        head.pop()
    SCHEMATIC.write_text("\n".join(head + [""] + arrays()) + "\n")


if __name__ == "__main__":
    main()
