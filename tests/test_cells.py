import re

import pytest

from nowdq.spice import ROOT

PORTS = {
    "cml_quad": "in_p in_n i_p i_n q_p q_n nbias half vdd vss",
    "cml_pi": "i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 code6 code7 half out_p out_n nbias vdd vss",
    "cml2cmos_diff": "in_p in_n out out_b vdd vss",
    "clkdrv": "in in_b sclk sclk_b vdd vss",
    "replica": "in out vdd vss",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_read_clock_cells_keep_their_ports(cell):
    netlist = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.M)
    assert match, f"no .subckt {cell}"
    assert match.group(1).split() == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_read_clock_cells_are_transistors_and_kit_passives(cell):
    netlist = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist, re.M | re.S).group(0)
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic"}
    devices = [line.split() for line in body.splitlines() if line.startswith("X")]
    models = {next((word for word in words if word in kit), None) for words in devices}
    assert devices and None not in models
    assert {"sg13_lv_nmos", "sg13_lv_pmos"} <= models
    # no ideal element of ngspice's own in the cell
    assert not re.search(r"^[BEFGHVIL]\S*\s", body, re.M)


def test_the_delay_line_is_gone():
    assert not (ROOT / "cells" / "dcdl.sch").exists()
    assert not (ROOT / "benches" / "blocks" / "dcdl.sp").exists()
    for path in [*(ROOT / "spice").glob("*.spice"), *(ROOT / "benches").glob("*/*.sp")]:
        assert " dcdl" not in path.read_text(), path
