import pytest

from nowdq import spice


@pytest.fixture
def drawn_predrv(tmp_path, monkeypatch):
    """signoff's environment for a configuration that extracts predrv alone."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* corner from signoff\n")
    netlist.write_text(".subckt predrv in oe out vdd vss\nCw0 in vss 1f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path / "run"


def test_drawn_block_keeps_its_extracted_netlist_and_gains_its_loads(drawn_predrv):
    folder = spice.prepare(drawn_predrv, cells=["predrv", "pod_drv"])
    cells = (folder / "cells.spice").read_text()
    assert cells.count(".subckt predrv ") == 1
    assert "Cw0 in vss 1f" in cells
    assert ".subckt pod_drv " in cells
    assert (folder / "header.spice").read_text() == "* corner from signoff\n"
    assert str(spice.STDCELL_SPICE) in (folder / "stdcells.spice").read_text()


def test_missing_load_netlist_fails(drawn_predrv):
    with pytest.raises(spice.SimulationError):
        spice.prepare(drawn_predrv, cells=["predrv", "nocell"])


def test_given_netlist_keeps_its_cells_and_gains_the_rest(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    netlist = tmp_path / "drawn.spice"
    netlist.write_text(".subckt predrv in oe out vdd vss\nCw0 in vss 1f\n.ends\n")
    folder = spice.prepare(tmp_path / "run", "slow", cells=["predrv", "pod_drv"], netlist=netlist)
    cells = (folder / "cells.spice").read_text()
    assert cells.count(".subckt predrv ") == 1 and "Cw0 in vss 1f" in cells
    assert ".subckt pod_drv " in cells
    assert "mos_ss" in (folder / "header.spice").read_text()


def test_missing_given_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.prepare(tmp_path / "run", cells=["predrv"], netlist=tmp_path / "nofile.spice")


def test_block_bench_under_a_mismatch_seed_gets_the_mismatch_models(tmp_path, capsys):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\n.include header.spice\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n"
                    ".control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n")
    folder = tmp_path / "run"
    assert spice.main([str(deck), "--corner", "typical", "--seed", "3", "--folder", str(folder)]) == 0
    header = (folder / "header.spice").read_text()
    assert "mos_tt_mismatch" in header and ".option seed=3" in header
    assert "half = 0.9" in capsys.readouterr().out


def test_block_bench_without_its_deck_fails(tmp_path):
    assert spice.main([str(tmp_path / "nodeck.sp"), "--folder", str(tmp_path / "run")]) == 1


# TIME-OUT

def test_deck_takes_its_own_time_out_or_an_hour():
    assert spice.deck_timeout("title\n* timeout: 9000\n.end\n") == 9000
    assert spice.deck_timeout("title\n.end\n") == 3600


@pytest.mark.parametrize("line", ["* timeout: soon", "* timeout: 0", "* timeout: -5"])
def test_garbled_time_out_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.deck_timeout(f"title\n{line}\n.end\n")


def test_deck_over_its_time_out_fails(tmp_path, capsys):
    deck = tmp_path / "slow.sp"
    deck.write_text("slow\n* timeout: 1\n.include header.spice\nv1 a 0 1\nr1 a 0 1k\n"
                    ".control\nshell sleep 5\necho \"done = 1\"\n.endc\n.end\n")
    assert spice.main([str(deck), "--folder", str(tmp_path / "run")]) == 1
    assert "time-out after 1 s" in capsys.readouterr().err


def test_run_reports_its_own_cpu_and_a_busy_deck_takes_more(tmp_path):
    # a long transient against an idle sleep
    busy = ("busy\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.tran 1n 1m\n.control\nrun\n"
            "echo \"done = 1\"\n.endc\n.end\n")
    idle = "idle\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nshell sleep 1\necho \"done = 2\"\n.endc\n.end\n"
    busy_usage, idle_usage = {}, {}
    assert spice.run(busy, tmp_path, "busy", usage=busy_usage) == {"done": 1.0}
    assert spice.run(idle, tmp_path, "idle", usage=idle_usage)["done"] == 2.0
    assert idle_usage["cpu"] < 0.5
    assert busy_usage["cpu"] > 2 * idle_usage["cpu"]


def test_run_over_its_time_out_fails_and_keeps_its_log(tmp_path):
    deck = "slow\nv1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nshell sleep 5\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="time-out after 1 s"):
        spice.run(deck, tmp_path, "slow", timeout=1)
    assert (tmp_path / "slow.log").exists()


# MISMATCH HEADER

def test_mismatch_header_names_the_kit_sections_and_seed():
    header = spice.mismatch_header("typical", 7)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in header
    assert ".option seed=7" in header
    assert ".param vddq=1.2" in header
    assert "mos_ss_mismatch" in spice.mismatch_header("slow", 3)


def test_mismatch_header_of_an_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.mismatch_header("nokit", 1)
