lines = """v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_noise_filter.py.} -200 -190 0 0 0.2 0.2 {}
T {Eight rhigh segments of 2 by 85 um (483 kOhm) with 20 pF set the corner near 16 kHz.} -200 -160 0 0 0.2 0.2 {}
T {Top plate (c0) on VBG keeps the bottom plate's substrate capacitance on VSS.} -200 -130 0 0 0.2 0.2 {}
T {1 by 0.45 um switches discharge 20 pF to 1% in 0.15 us at tt (0.21 us at ss, 85 C, 3.0 V) and leak about 10 pA each at 85 C ff.} -200 -100 0 0 0.2 0.2 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=VBG_RAW}
C {opin.sym} -100 -250 0 0 {name=p2 lab=VBG}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -190 0 0 {name=p4 lab=PDN}""".split("\n")
label = [0]
def lab(x, y, net, flip=0):
    label[0] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label[0]} lab={net}}}")

# series resistor
nets = ["VBG_RAW"] + [f"SEG{i}" for i in range(1, 8)] + ["VBG"]
lines.append("T {series resistor} 0 -70 0 0 0.2 0.2 {}")
for i in range(8):
    x = 80 * i
    lines.append(f"C {{sg13g2_pr/rhigh.sym}} {x} 0 0 0 {{name=R{i+1} w=2e-6 l=85e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}}")
    lab(x, -30, nets[i])
    lab(x, 30, nets[i + 1])

# filter capacitor
lines.append("T {filter capacitor} 0 130 0 0 0.2 0.2 {}")
for i in range(4):
    x = 100 * i
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} 200 0 0 {{name=C{i+1} model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}}")
    lab(x, 170, "VBG")
    lab(x, 230, "VSS")

# power-down switches
lines.append("T {power-down switches} 0 330 0 0 0.2 0.2 {}")
for i, net in enumerate(["VBG_RAW", "VBG"]):
    x = 200 * i
    lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} 400 0 0 {{name=M{i+1} l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}}")
    lab(x - 20, 400, "PDN")
    lab(x + 20, 370, net, 1)
    lab(x + 20, 400, "VSS", 1)
    lab(x + 20, 430, "VSS", 1)

import sys
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
