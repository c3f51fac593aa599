"""Types out cells/kd_comparator.sch and cells/kd_outlatch.sch from the device tables below.

Sizes are changed here, and the sheets are written again with: python3 cells/type_sheets.py
"""

from pathlib import Path

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
       "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
       "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def pins(ports):
    out = []
    for i, (kind, name) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} {-400} {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
    return out


def label(x, y, net, k):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{k} sig_type=std_logic lab={net}}}"


def sheet(ports, devices, caps, notes=()):
    lines = [HEAD.rstrip("\n")]
    lines += pins(ports)
    k = 0
    for i, (name, model, w, l, nf, d, g, s, b, why) in enumerate(devices):
        x, y = (i % 6) * 360, (i // 6) * 220
        pol = "p" if model.startswith("pfet") else "n"
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
                     f"{MOS} model={model} spiceprefix=X}}")
        dy = 30 if pol == "p" else -30
        for px, py, net in ((x + 20, y + dy, d), (x + 20, y - dy, s), (x - 20, y, g), (x + 20, y, b)):
            k += 1
            lines.append(label(px, py, net, k))
        lines.append(f"T {{{why}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
    y0 = (len(devices) // 6 + 1) * 220
    for j, (name, a, b, value) in enumerate(caps):
        x, y = j * 120, y0
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 "
                     f"device=\"wire load\"}}")
        k += 1
        lines.append(label(x, y - 30, a, k))
        k += 1
        lines.append(label(x, y + 30, b, k))
    for j, text in enumerate(notes):
        lines.append(f"T {{{text}}} -400 {-200 + j * 30} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


V, G = "VDD", "VSS"
ports = [("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"), ("ipin", "CLKB"), ("ipin", "CLKBIAS"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("iopin", "VDD"), ("iopin", "VSS")]
N, P, PL = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
dev = [
    # NMOS preamplifier
    ("M1", N, "6", "1.5", "2", "fnp", "INP", "ntail", G, "NMOS pair: 9 um2 for offset and for gate charge to balance the PMOS pair at 0.825 V"),
    ("M2", N, "6", "1.5", "2", "fnn", "INN", "ntail", G, "NMOS pair, matched to M1"),
    ("M3", N, "2", "0.15", "1", "ntail", "CLK", G, G, "clocked tail: wide, so the pair sets the current"),
    ("M4", P, "0.5", "0.3", "1", "fnp", "CLK", V, V, "reset: weak and long, so the reset kick follows the PMOS side"),
    ("M5", P, "0.5", "0.3", "1", "fnn", "CLK", V, V, "reset, as M4"),
    # NMOS path: dynamic and static inverters
    ("M6", P, "2", "0.5", "1", "rnp", "fnp", V, V, "dynamic inverter: 1 um2 against threshold mismatch"),
    ("M7", N, "0.5", "0.15", "1", "rnp", "CLKB", G, G, "dynamic inverter reset"),
    ("M8", P, "2", "0.5", "1", "rnn", "fnn", V, V, "dynamic inverter, as M6"),
    ("M9", N, "0.5", "0.15", "1", "rnn", "CLKB", G, G, "dynamic inverter reset"),
    ("M10", P, "1", "0.15", "1", "knp", "rnp", V, V, "static inverter"),
    ("M11", N, "0.5", "0.15", "1", "knp", "rnp", G, G, "static inverter"),
    ("M12", P, "1", "0.15", "1", "knn", "rnn", V, V, "static inverter"),
    ("M13", N, "0.5", "0.15", "1", "knn", "rnn", G, G, "static inverter"),
    # PMOS preamplifier
    ("M14", PL, "12", "1", "6", "rpp", "INP", "ptail", V, "LVT pair: conducts at ss_cold and 0.90 V, 12 um2 for offset"),
    ("M15", PL, "12", "1", "6", "rpn", "INN", "ptail", V, "LVT pair, matched to M14"),
    ("M16", PL, "8", "0.35", "2", "ptail", "CLKB", V, V, "clocked tail: LVT and wide for headroom at 1.62 V"),
    ("M17", N, "2", "0.5", "1", "rpp", "CLKBIAS", G, G, "discharge on CLKBIAS: resets rpp within 2 ns at ss_cold"),
    ("M18", N, "2", "0.5", "1", "rpn", "CLKBIAS", G, G, "discharge, as M17"),
    # PMOS path: dynamic and static inverters
    ("M19", N, "1", "0.5", "1", "fpp", "rpp", "fpf", G, "dynamic inverter: 0.5 um2 against threshold mismatch"),
    ("M45", N, "1", "0.15", "1", "fpf", "CLK", G, G, "footer: frees the reset of fpp from rpp"),
    ("M20", P, "1", "0.15", "1", "fpp", "CLK", V, V, "dynamic inverter reset"),
    ("M21", N, "1", "0.5", "1", "fpn", "rpn", "fnf", G, "dynamic inverter, as M19"),
    ("M46", N, "1", "0.15", "1", "fnf", "CLK", G, G, "footer, as M45"),
    ("M22", P, "1", "0.15", "1", "fpn", "CLK", V, V, "dynamic inverter reset"),
    ("M23", P, "1", "0.15", "1", "spp", "fpp", V, V, "static inverter"),
    ("M24", N, "0.5", "0.15", "1", "spp", "fpp", G, G, "static inverter"),
    ("M25", P, "1", "0.15", "1", "spn", "fpn", V, V, "static inverter"),
    ("M26", N, "0.5", "0.15", "1", "spn", "fpn", G, G, "static inverter"),
    # regenerative latch
    ("M27", P, "1", "0.15", "1", "lp", "CLK", V, V, "output reset"),
    ("M28", P, "1", "0.15", "1", "ln", "CLK", V, V, "output reset"),
    ("M29", P, "1", "0.15", "1", "lp", "ln", V, V, "cross-coupled PMOS"),
    ("M30", P, "1", "0.15", "1", "ln", "lp", V, V, "cross-coupled PMOS"),
    ("M31", N, "1", "0.15", "1", "lp", "ln", "xp", G, "cross-coupled NMOS"),
    ("M32", N, "1", "0.15", "1", "ln", "lp", "xn", G, "cross-coupled NMOS"),
    ("M33", N, "1", "0.15", "1", "xp", "rnn", G, G, "latch input, NMOS path"),
    ("M34", N, "1", "0.15", "1", "xp", "spp", G, G, "latch input, PMOS path"),
    ("M35", N, "1", "0.15", "1", "xn", "rnp", G, G, "latch input, NMOS path"),
    ("M36", N, "1", "0.15", "1", "xn", "spn", G, G, "latch input, PMOS path"),
    ("M47", P, "0.5", "0.15", "1", "xp", "CLK", V, V, "reset of the latch sources, against memory"),
    ("M48", P, "0.5", "0.15", "1", "xn", "CLK", V, V, "reset of the latch sources, against memory"),
    # extra discharge paths, on while the winner has risen and the loser has not
    ("M37", N, "0.5", "0.15", "1", "ln", "rnp", "en1", G, "extra discharge"),
    ("M38", N, "0.5", "0.15", "1", "en1", "knn", G, G, "extra discharge"),
    ("M39", N, "0.5", "0.15", "1", "ln", "spn", "en2", G, "extra discharge"),
    ("M40", N, "0.5", "0.15", "1", "en2", "fpp", G, G, "extra discharge"),
    ("M41", N, "0.5", "0.15", "1", "lp", "rnn", "ep1", G, "extra discharge"),
    ("M42", N, "0.5", "0.15", "1", "ep1", "knp", G, G, "extra discharge"),
    ("M43", N, "0.5", "0.15", "1", "lp", "spp", "ep2", G, "extra discharge"),
    ("M44", N, "0.5", "0.15", "1", "ep2", "fpn", G, G, "extra discharge"),
    # output buffers keep the outlatch's state-dependent load off the latch nodes
    ("M49", P, "0.84", "0.15", "1", "bp", "lp", V, V, "buffer"),
    ("M50", N, "0.42", "0.15", "1", "bp", "lp", G, G, "buffer"),
    ("M51", P, "1.68", "0.15", "1", "OUTP", "bp", V, V, "output driver"),
    ("M52", N, "0.84", "0.15", "1", "OUTP", "bp", G, G, "output driver"),
    ("M53", P, "0.84", "0.15", "1", "bn", "ln", V, V, "buffer"),
    ("M54", N, "0.42", "0.15", "1", "bn", "ln", G, G, "buffer"),
    ("M55", P, "1.68", "0.15", "1", "OUTN", "bn", V, V, "output driver"),
    ("M56", N, "0.84", "0.15", "1", "OUTN", "bn", G, G, "output driver"),
]
caps = [("Ccw_fnp", "fnp", G, "1f"), ("Ccw_fnn", "fnn", G, "1f"),
        ("Ccw_rpp", "rpp", G, "2f"), ("Ccw_rpn", "rpn", G, "2f"),
        ("Ccw_ntail", "ntail", G, "1f"), ("Ccw_ptail", "ptail", G, "2f"),
        ("Ccw_lp", "lp", G, "1f"), ("Ccw_ln", "ln", G, "1f")]
notes = ["Typed out by cells/type_sheets.py: change sizes there, not here.",
         "Four-stage dynamic comparator. Reset: CLK low, OUTP and OUTN high.",
         "INP above INN: OUTN falls and OUTP stays high."]


lports = [("ipin", "SN"), ("ipin", "RN"), ("opin", "Q"), ("opin", "QB"), ("iopin", "VDD"), ("iopin", "VSS")]
ldev = [
    ("M1", P, "0.84", "0.15", "1", "Q", "SN", V, V, "NAND Q: pull-up on SN"),
    ("M2", P, "0.84", "0.15", "1", "Q", "QB", V, V, "NAND Q: pull-up on QB"),
    ("M3", N, "0.84", "0.15", "1", "Q", "SN", "qs", G, "NAND Q: series pull-down"),
    ("M4", N, "0.84", "0.15", "1", "qs", "QB", G, G, "NAND Q: series pull-down"),
    ("M5", P, "0.84", "0.15", "1", "QB", "RN", V, V, "NAND QB: pull-up on RN"),
    ("M6", P, "0.84", "0.15", "1", "QB", "Q", V, V, "NAND QB: pull-up on Q"),
    ("M7", N, "0.84", "0.15", "1", "QB", "RN", "qr", G, "NAND QB: series pull-down"),
    ("M8", N, "0.84", "0.15", "1", "qr", "Q", G, G, "NAND QB: series pull-down"),
]
lnotes = ["Typed out by cells/type_sheets.py: change sizes there, not here.",
          "NAND SR latch. SN low sets Q, RN low clears it, both high hold."]


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    (here / "kd_comparator.sch").write_text(sheet(ports, dev, caps, notes))
    (here / "kd_outlatch.sch").write_text(sheet(lports, ldev, [], lnotes))
