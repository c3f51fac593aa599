"""Types out the divider, ladder, clock generator and CLKBIAS generator sheets.

Sizes are the parameters at the bottom, and the sheets are written again with:
python3 cells/type_support_sheets.py
"""

from pathlib import Path

PDK = "sky130_fd_pr/"
MOS_T = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
         'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\n')
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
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

    def mos(self, model, name, d, g, s, b, w, l, nf=1, note=""):
        w, l = round(w, 3), round(l, 3)
        kind = "nmos" if model.startswith("n") else "pmos"
        attrs = f"name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n{MOS_T}model={model}\nspiceprefix=X\n"
        self._place(PDK + model + ".sym", kind, attrs, {"D": d, "G": g, "S": s, "B": b}, note)

    def inv(self, name, a, y, wn, wp, l=0.15, vdd="VDD", vss="VSS", note=""):
        self.mos("nfet_01v8", "MN" + name, y, a, vss, vss, wn, l, note=note)
        self.mos("pfet_01v8", "MP" + name, y, a, vdd, vdd, wp, l)

    def res(self, name, p, m, b, l, model="res_high_po_1p41", note=""):
        attrs = f"name={name}\nL={l}\nmodel={model}\nspiceprefix=X\nmult=1"
        self._place(PDK + model + ".sym", "res", attrs, {"P": p, "M": m, "B": b}, note)

    def mim(self, name, top, bottom, w, l, note=""):
        attrs = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self._place(PDK + "cap_mim_m3_1.sym", "mim", attrs, {"c0": top, "c1": bottom}, note)

    def text(self, s):
        x, y = self._pos()
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.25 0.25 {{}}")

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
    for k in range(g("cup", 4)):
        s.mim(f"CU{k+1}", "VDIV", "VCORE", side, side, note="1 pF unit, bottom plate on VCORE" if k == 0 else "")
    for k in range(g("clow", 3)):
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
        s.mim(f"CT{tap}", f"TAP{tap}", "VSS", side, side, note="one 1 pF divider unit" if tap == 1 else "")
    return s


def kd_clkgen(p):
    g = lambda k, d: p.get(k, d)
    s = Sch()
    for kind, net in [("ipin", "CLKIN"), ("opin", "CLK"), ("opin", "CLKB"), ("opin", "CLKD"), ("iopin", "VDD"), ("iopin", "VSS")]:
        s.pin(kind, net)

    rp = g("rp", 3.0)
    s.inv("0", "CLKIN", "in_b", 1, rp, note="input buffer")
    s.inv("1", "in_b", "true1", 1, rp)
    s.inv("2", "true1", "true2_b", g("wn2", 2.5), g("wn2", 2.5) * rp)
    s.inv("3", "true2_b", "CLK", g("wn3", 8), g("wn3", 8) * rp, note="CLK driver, 300 fF")
    s.mos("nfet_01v8", "MNTG", "in_b", "VDD", "comp1_b", "VSS", g("wtg", 1), 0.15, note="pass gate matches one inverter")
    s.mos("pfet_01v8", "MPTG", "in_b", "VSS", "comp1_b", "VDD", g("wtg", 1) * rp, 0.15)
    s.inv("2B", "comp1_b", "comp2", g("wn2", 2.5), g("wn2", 2.5) * rp)
    s.inv("3B", "comp2", "CLKB", g("wn3", 8), g("wn3", 8) * rp * g("pb", 1.2), note="CLKB driver, wider PMOS for the tail gates on CLKB")
    s.inv("X1", "true2_b", "comp2", g("wx", 0.5), g("wx", 0.5) * rp, note="cross-coupled pair aligns the phases")
    s.inv("X2", "comp2", "true2_b", g("wx", 0.5), g("wx", 0.5) * rp)
    s.inv("X3", "CLK", "CLKB", g("wy", 1), g("wy", 1) * rp, note="output pair pulls the slower edge")
    s.inv("X4", "CLKB", "CLK", g("wy", 1), g("wy", 1) * rp)

    rp = g("rp", 3.0)
    nres = g("nres", 2)
    prev = "CLKB"
    for k in range(nres):
        nxt = "delay_rc" if k == nres - 1 else f"delay_{k+1}"
        s.res(f"RD{k+1}", prev, nxt, "VSS", g("lres", 10), model=g("rmodel", "res_high_po_0p35"), note="sets the CLKD delay with CD" if k == 0 else "")
        prev = nxt
    s.mos("nfet_01v8", "MND", "delay_rc", "CLK", "VSS", "VSS", g("wnd", 1), 0.15, note="resets the delay node while CLK is high")
    s.mim("CD", "delay_rc", "VSS", g("wc", 3.1), g("wc", 3.1), note="poly R and MIM hold the delay across corners")
    s.inv("4", "delay_rc", "delay_b", g("wn4", 1), g("wp4", 3.0), l=g("l4", 0.15), note="sized so the RC sets most of the delay")
    s.inv("5", "delay_b", "CLKD", g("wn5", 1), g("wn5", 1) * rp, note="CLKD driver, 20 fF")
    return s


def kd_clkbias(p):
    g = lambda k, d: p.get(k, d)
    s = Sch()
    for kind, net in [("ipin", "CLK"), ("ipin", "CLKB"), ("opin", "CLKBIAS"), ("iopin", "VDD"), ("iopin", "VSS")]:
        s.pin(kind, net)

    ntop, nmid = g("ntop", 7), g("nmid", 2)
    nodes = ["VDD"] + [f"upper_{k}" for k in range(1, ntop)] + ["bias_high"] + [f"middle_{k}" for k in range(1, nmid)] + ["bias_low"] + [f"lower_{k}" for k in range(1, ntop)] + ["VSS"]
    for k in range(len(nodes) - 1):
        note = {0: "about 22 kohm, 80 uA", ntop: "middle units set the loaded swing", ntop + nmid: "lower units a little longer to centre the levels"}.get(k, "")
        length = g("lres", 5)
        if ntop <= k < ntop + nmid:
            length = g("lmid", 6.6)
        elif k >= ntop + nmid:
            length = g("llow", 5.1)
        s.res(f"RS{k+1}", nodes[k], nodes[k + 1], "VSS", length, note=note)
    s.mim("CH", "bias_high", "VSS", g("wc", 31), g("wc", 31), note="2 pF holds each level")
    s.mim("CL", "bias_low", "VSS", g("wc", 31), g("wc", 31))

    lp = g("lp", 0.35)
    s.mos("nfet_01v8_lvt", "MNH", "bias_high", "CLKB", "CLKBIAS", "VSS", g("wnh", 4), 0.15, note="LVT throughout, wide NMOS helps the high level when hot")
    s.mos("pfet_01v8_lvt", "MPH", "bias_high", "CLK", "CLKBIAS", "bias_high", g("wph", 20), lp, note="PMOS carries the high level when cold, well on its level")
    s.mos("nfet_01v8_lvt", "MNL", "bias_low", "CLK", "CLKBIAS", "VSS", g("wnl", 12), 0.15, note="NMOS carries the low level")
    s.mos("pfet_01v8_lvt", "MPL", "bias_low", "CLKB", "CLKBIAS", "bias_low", g("wpl", 6), lp, note="well on its level")
    if g("cbias", 0):
        s.mim("CB", "CLKBIAS", "VSS", g("cbias", 0), g("cbias", 0), note="divides the drain kick of the fourteen discharge gates")
    return s


SIZES = {'divider': {}, 'ladder': {}, 'clkgen': {'pb': 1.8, 'wtg': 1.4, 'wn4': 2, 'wp4': 6, 'wn5': 2, 'wc': 3.75}, 'clkbias': {'lres': 4.7, 'llow': 4.72, 'lmid': 7.4, 'wph': 24, 'wnl': 20, 'wnh': 28, 'wpl': 8}}


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    for name, sizes in SIZES.items():
        globals()[f"kd_{name}"](sizes).write(here / f"kd_{name}.sch")
