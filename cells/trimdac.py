from pathlib import Path


def tap(k):
    return "ref" if k == 32 else f"tap{k}"


lines = ["* offset trim reference, resistor ladder with a tgate selector, written by cells/trimdac.py",
         ".subckt trimdac ref trim5 trim4 trim3 trim2 trim1 trim0 out vdd vss",
         "* bit complements"]
for bit in range(6):
    lines.append(f"Xinv{bit} trim{bit} trim{bit}b vdd vss inv")
lines += ["", "* ladder, 280 units across the supply with 64 taps around the middle",
          "* the middle tap is the ref node, so the refdiv and the ladder share it",
          "Rbottom vss tap0 {108*100*rspread} $ 100 ohm units keep the ladder near 25 ua",
          ]
for k in range(63):
    lines.append(f"Rstep{k} {tap(k)} {tap(k+1)} {{100*rspread}}")
lines.append("Rtop tap63 vdd {109*100*rspread}")
lines += ["", "* selector tree, lsb at the taps"]
nodes = [tap(k) for k in range(64)]
for bit in range(6):
    parents = []
    for j in range(len(nodes) // 2):
        parent = "out" if len(nodes) == 2 else f"sel{bit}_{j}"
        lines.append(f"Xsel{bit}_{j}a {nodes[2*j]} {parent} trim{bit}b trim{bit} vdd vss tgate")
        lines.append(f"Xsel{bit}_{j}b {nodes[2*j+1]} {parent} trim{bit} trim{bit}b vdd vss tgate")
        parents.append(parent)
    nodes = parents
lines += ["", "* internal nets"]
for bit in range(6):
    lines.append(f"Ctrim{bit}b trim{bit}b vss {{cwire}}")
for k in range(64):
    if k != 32:
        lines.append(f"Ctap{k} tap{k} vss {{cwire}}")
for bit in range(5):
    for j in range(32 >> bit):
        lines.append(f"Csel{bit}_{j} sel{bit}_{j} vss {{cwire}}")
lines.append(".ends trimdac")
Path(__file__).with_suffix(".sp").write_text("\n".join(lines) + "\n")
