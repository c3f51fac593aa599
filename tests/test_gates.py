"""The routed encoder written out on the kit's cells: ports, wire loads, junctions and broken inputs."""

from pathlib import Path

import pytest

from kradroop import gates

CASES = Path(__file__).resolve().parent / "cases"
CDL = (CASES / "gates_encoder.cdl").read_text()
SPEF = (CASES / "gates_encoder.spef").read_text()
KIT = (CASES / "gates_kit.spice").read_text()
MASTERS = (CASES / "gates_masters.cdl").read_text()


def netlist(cdl=CDL, spef=SPEF, masters=MASTERS, kit=KIT):
    return gates.encoder_netlist(cdl, spef, masters, kit)


def lines_of(text, subckt):
    found = gates.subcircuits(text)
    assert subckt in found
    return found[subckt]


def test_ports_take_the_converter_names():
    pins, body = lines_of(netlist(), gates.SUBCKT)
    assert pins == ["CLKD", "RSTN"] + [f"THERM{k}" for k in range(1, 8)] + ["CODE0", "CODE1", "CODE2", "VDD", "VSS"]
    assert "Xq_0___DFF_PN0_ CLKD THERM1 RSTN VSS VSS VDD VDD n_q_0_ sky130_fd_sc_hd__dfrtp_1" in body
    assert "X_001_ n_q_0_ VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_1" in body


@pytest.mark.parametrize("unit, farads", [("PF", 1e-12), ("FF", 1e-15)])
def test_wire_caps_in_farads(unit, farads):
    spef = SPEF.replace("*C_UNIT 1 PF", f"*C_UNIT 1 {unit}")
    spef = spef.replace("*D_NET *1 0.0015", f"*D_NET *1 {1.5e-15 / farads:g}")
    spef = spef.replace("*D_NET *2 0.004", f"*D_NET *2 {4e-15 / farads:g}")
    caps = {line.split()[1]: gates.spice_number(line.split()[3])
            for line in lines_of(netlist(spef=spef), gates.SUBCKT)[1] if line.startswith("Cw_")}
    assert caps["n_q_0_"] == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert caps["CLKD"] == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert caps["CODE0"] == pytest.approx(0.0025 * farads, rel=1e-6, abs=0)


def test_kit_devices_get_junction_estimates():
    pins, body = lines_of(netlist(), "sky130_fd_sc_hd__inv_1")
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert body[0].endswith("w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert body[1].endswith("w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58")
    pins, body = lines_of(netlist(), "sky130_fd_sc_hd__dfrtp_1")
    assert body[1].endswith("w=360000u l=150000u ad=0.1044 as=0.1044 pd=1.3 ps=1.3")


def test_only_used_cells_are_copied():
    found = gates.subcircuits(netlist())
    assert "sky130_fd_sc_hd__nand2_1" not in found
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in found


def test_junctions_already_given_are_kept():
    line = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.3 as=0.3 pd=2 ps=2"
    assert gates.with_junctions(line) == line
    assert gates.with_junctions("X1 A B sky130_fd_sc_hd__inv_1") == "X1 A B sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("case", [
    "masters pin order",
    "cell not in kit",
    "pin count",
    "missing port",
    "node collision",
    "SPEF net not in netlist",
    "SPEF without unit",
    "SPEF garbled number",
    "SPEF without nets",
    "unclosed subckt",
    "two designs",
])
def test_broken_inputs_fail(case):
    cdl, spef, masters, kit = CDL, SPEF, MASTERS, KIT
    if case == "masters pin order":
        masters = masters.replace("inv_1 A VGND VNB VPB VPWR Y", "inv_1 Y VGND VNB VPB VPWR A")
    elif case == "cell not in kit":
        cdl = cdl.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9")
    elif case == "pin count":
        cdl = cdl.replace("X_001_ q\\[0\\] VSS", "X_001_ q\\[0\\]")
    elif case == "missing port":
        cdl = cdl.replace(" therm[6] VSS", " VSS")
    elif case == "node collision":
        cdl = cdl.replace("XTAP_1 VSS VDD", "XTAP_1 q_0_ VDD")
    elif case == "SPEF net not in netlist":
        spef = spef.replace("*3 code[0]", "*3 code_total")
    elif case == "SPEF without unit":
        spef = spef.replace("*C_UNIT 1 PF\n", "")
    elif case == "SPEF garbled number":
        spef = spef.replace("*D_NET *1 0.0015", "*D_NET *1 0.00I5")
    elif case == "SPEF without nets":
        spef = spef.split("*D_NET")[0]
    elif case == "unclosed subckt":
        cdl = cdl.replace(".ENDS kd_encoder", "")
    elif case == "two designs":
        cdl = cdl + "\n.SUBCKT spare A\n.ENDS\n"
    with pytest.raises(gates.NetlistError):
        netlist(cdl, spef, masters, kit)


def test_missing_file_exits_non_zero(tmp_path, capsys):
    args = [CASES / "gates_encoder.cdl", tmp_path / "none.spef", CASES / "gates_masters.cdl",
            CASES / "gates_kit.spice", tmp_path / "out.spice"]
    assert gates.main(["gates"] + [str(arg) for arg in args]) == 1
    assert "encoder netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
