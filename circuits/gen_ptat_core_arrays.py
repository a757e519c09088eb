#!/usr/bin/env python3
"""Print the Q2 array and the kR string of ptat_core as xschem C lines."""

NPN_FORMAT = 'format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"'


def label(name, x, y, net, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} lab={net}}}"


lines = []

# Q2: 32 units, collector and base on q2
for i in range(32):
    x = 100 * (i % 8)
    y = 300 + 100 * (i // 8)
    n = i + 1
    lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 "
                 f"{{name=Q2_{n} model=npn13G2 spiceprefix=X Nx=1 {NPN_FORMAT}}}")
    lines.append(label(f"lq{4 * i + 1}", x + 20, y - 30, "q2", 1))
    lines.append(label(f"lq{4 * i + 2}", x - 20, y, "q2"))
    lines.append(label(f"lq{4 * i + 3}", x + 20, y + 30, "VSS", 1))
    lines.append(label(f"lq{4 * i + 4}", x + 20, y, "VSS", 1))

# kR: 32 rppd units in series from VBG_RAW to q3
for i in range(32):
    x = 1000 + 80 * (i % 16)
    y = 100 + 150 * (i // 16)
    n = i + 1
    top = "VBG_RAW" if i == 0 else f"KSEG{i}"
    bottom = "q3" if i == 31 else f"KSEG{i + 1}"
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                 f"{{name=RK{n} w=2e-6 l=8.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}")
    lines.append(label(f"lk{2 * i + 1}", x, y - 30, top))
    lines.append(label(f"lk{2 * i + 2}", x, y + 30, bottom))

# kR tap wire loads
for j in range(1, 32):
    x = 1000 + 80 * ((j - 1) % 16)
    y = 450 + 100 * ((j - 1) // 16)
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 "
                 f"{{name=CK{j} model=cparasitic C=5f spiceprefix=X}}")
    lines.append(label(f"lc{2 * j - 1}", x, y - 30, f"KSEG{j}"))
    lines.append(label(f"lc{2 * j}", x, y + 30, "VSS"))

print("\n".join(lines))
