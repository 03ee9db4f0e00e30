import os
from pathlib import Path

import pytest

from letra import netlist

CASES = Path(__file__).parent / "cases" / "netlist"
GOOD_PORTS = ["A", "B", "G", "SPARE"]


def problems(case, ports=GOOD_PORTS):
    return netlist.check_netlist((CASES / f"{case}.spice").read_text(), "good", ports)


def test_routine_output_passes():
    output = (
        "Created /tmp/home/.xschem dir with template xschemrc\n"
        "Using run time directory XSCHEM_SHAREDIR = /usr/local/share/xschem\n"
        "Sourcing ldo/xschemrc init file\n"
        f"open_pdks installation: using {os.environ.get('PDK_ROOT', '$PDK_ROOT')}\n\n"
    )
    assert netlist.check_output(output) == []


def test_warnings_and_missing_symbols_fail():
    output = "Sourcing ldo/xschemrc init file\nWarning: open net: G\nl_s_d(): Symbol not found: sky130_fd_pr/x.sym\n"
    assert netlist.check_output(output) == ["Warning: open net: G", "l_s_d(): Symbol not found: sky130_fd_pr/x.sym"]


def test_sound_netlist():
    assert problems("good") == []


@pytest.mark.parametrize(
    "case, message",
    [
        ("floating", "net net1 of good reaches only XR1"),
        ("open_port", "port SPARE of good connects to nothing inside"),
        ("undefined", "xinner in good uses outer, which is not defined"),
        ("pin_count", "xinner in good has 4 nodes, and inner 3 ports"),
        ("m_on_own", "xinner in good puts m= on the own subcircuit inner"),
        ("missing_symbol", "xschem left out a symbol: *  R1 -  res_nosuch  IS MISSING !!!!"),
    ],
)
def test_faults_are_named(case, message):
    assert message in problems(case)


@pytest.mark.parametrize("ports", [["B", "A", "G", "SPARE"], ["A", "B", "G"], ["A", "B", "G", "SPARE", "VIN"]])
def test_top_ports_must_match(ports):
    assert problems("good", ports) == [f"good has the ports A B G SPARE, not {' '.join(ports)}"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("ideal", "R1 in good is neither a kit device nor an own subcircuit"),
        ("no_ends", ".subckt inside good"),
        ("stray_continuation", "a continuation with nothing to continue"),
        ("stray_line", "unexpected outside a subcircuit"),
    ],
)
def test_unreadable_netlists_fail(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        problems(case)


def test_empty_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.check_netlist("** sch_path: x.sch\n", "x", [])


@pytest.mark.parametrize(
    "case, message",
    [
        ("floating_gate", "Error: undriven node"),
        ("open_drain", "net net1 of open_drain reaches only XM1"),
        ("nowhere", "tests/cases/netlist/nowhere.sch is missing"),
    ],
)
def test_bad_schematic_writes_nothing_and_keeps_the_old_netlist(tmp_path, capsys, case, message):
    out = tmp_path / "out.spice"
    out.write_text("* earlier\n")
    assert netlist.main([str(CASES / f"{case}.sch"), str(out), "--ports", "D G S"]) == 1
    assert message in capsys.readouterr().err
    assert out.read_text() == "* earlier\n"
    assert [path.name for path in tmp_path.iterdir()] == ["out.spice"]


def test_netlisting_needs_a_home(monkeypatch, tmp_path):
    monkeypatch.setenv("HOME", str(tmp_path / "nowhere"))
    with pytest.raises(netlist.NetlistError, match="HOME"):
        netlist.netlist(CASES / "mult_probe.sch", ["D", "G", "S"])
