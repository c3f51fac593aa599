"""Types out the divider and ladder sheets.

Sizes are the parameters at the bottom, and the sheets are written again with:
python3 cells/type_support_sheets.py
"""

from pathlib import Path

PDK = "sky130_fd_pr/"
PINS = {
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
}


class Sch:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {Typed out by cells/type_support_sheets.py: change sizes there, not here.} -400 -60 0 0 0.25 0.25 {}"]
        self.n = 0
        self.k = 0
        self.ports = 0

    def _lab(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} sig_type=std_logic lab={net}}}")

    def pin(self, kind, net):
        self.ports += 1
        self.lines.append(f"C {{{kind}.sym}} {-400} {self.ports*30} 0 0 {{name=p{self.ports} lab={net}}}")

    def _pos(self):
        x = (self.k % 10) * 200
        y = (self.k // 10) * 200 + 300
        self.k += 1
        return x, y

    def _place(self, sym, kind, attrs, nets, note):
        x, y = self._pos()
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for p, net in nets.items():
            dx, dy = PINS[kind][p]
            self._lab(x + dx, y + dy, net)
        if note:
            self.lines.append(f"T {{{note}}} {x-60} {y+45} 0 0 0.2 0.2 {{}}")

    def res(self, name, p, m, b, l, model="res_high_po_1p41", note=""):
        attrs = f"name={name}\nL={l}\nmodel={model}\nspiceprefix=X\nmult=1"
        self._place(PDK + model + ".sym", "res", attrs, {"P": p, "M": m, "B": b}, note)

    def mim(self, name, top, bottom, w, l, note=""):
        attrs = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self._place(PDK + "cap_mim_m3_1.sym", "mim", attrs, {"c0": top, "c1": bottom}, note)

    def sheet(self):
        return "\n".join(self.lines) + "\n"

    def write(self, path):
        Path(path).write_text(self.sheet())


def kd_divider(p):
    g = lambda k, d: p.get(k, d)
    s = Sch()
    for kind, net in [("ipin", "VCORE"), ("opin", "VDIV"), ("iopin", "VSS")]:
        s.pin(kind, net)

    n = g("units", 4)
    unit = g("lres", 5.4)
    upper = ["VCORE"] + [f"upper_{k}" for k in range(1, n)] + ["VDIV"]
    lower = ["VDIV"] + [f"lower_{k}" for k in range(1, n)] + ["VSS"]
    for k in range(n):
        s.res(f"RU{k+1}", upper[k], upper[k + 1], "VSS", unit, note="upper half, one row interleaved with RL" if k == 0 else "")
        s.res(f"RL{k+1}", lower[k], lower[k + 1], "VSS", unit, note="lower half, same unit and orientation" if k == 0 else "")

    side = g("wc", 22.2)
    for k in range(g("cup", 25)):
        s.mim(f"CU{k+1}", "VDIV", "VCORE", side, side, note="1 pF units, bottom plate on VCORE: 50 pF on VDIV holds the kick of seven comparators" if k == 0 else "")
    for k in range(g("clow", 24)):
        s.mim(f"CL{k+1}", "VDIV", "VSS", side, side, note="one unit less for the comparator gates and wire" if k == 0 else "")
    return s


def kd_ladder(p):
    g = lambda k, d: p.get(k, d)
    s = Sch()
    for kind, net in [("ipin", "VREFH"), ("ipin", "VREFL")] + [("opin", f"TAP{k}") for k in range(1, 8)] + [("iopin", "VSS")]:
        s.pin(kind, net)

    nodes = ["VREFL"] + [f"ladder_{k}" for k in range(1, 8)] + ["VREFH"]
    for seg in range(8):
        for strand in range(4):
            note = "segment of four parallel 1 kohm units" if seg == 0 and strand == 0 else ""
            s.res(f"RS{seg+1}_{strand+1}", nodes[seg], nodes[seg + 1], "VSS", g("lseg", 3.1), note=note)

    unit = g("lres", 5.4)
    side = g("wc", 22.2)
    nser = g("nser", 14)
    for tap in range(1, 8):
        chain = [f"ladder_{tap}"] + [f"series{tap}_{k}" for k in range(1, nser)] + [f"TAP{tap}"]
        for k in range(nser):
            note = "14 divider units, seven times the VDIV Thevenin" if tap == 1 and k == 0 else ""
            s.res(f"RT{tap}_{k+1}", chain[k], chain[k + 1], "VSS", unit, note=note)
        for k in range(g("ntap", 7)):
            s.mim(f"CT{tap}_{k+1}", f"TAP{tap}", "VSS", side, side, note="seven 1 pF divider units, a seventh of VDIV's 49 and the gates" if tap == 1 and k == 0 else "")
    return s


# one unit of about 3 kohm for the divider and the tap chains
UNIT = 12.0
SIZES = {'divider': {'lres': UNIT}, 'ladder': {'lres': UNIT}}


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    for name, sizes in SIZES.items():
        globals()[f"kd_{name}"](sizes).write(here / f"kd_{name}.sch")
