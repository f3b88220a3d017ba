import pytest

from measure import coupling

NETLIST = """* amp, extracted
.subckt amp vip vin out vdd vss
X0 a1 vip tail vss sky130_fd_pr__nfet_01v8 w=4 l=2
X1 a2 vin tail vss sky130_fd_pr__nfet_01v8 w=4 l=2
X2 boost boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 vip boost 0.3f
C1 boost vip 2.1e-16
C2 vin out 7.7e-16
C3 vip a1 2.4e-15
C4 vip vss 1.0e-14
C5 vip vin 7e-16
+
.ends amp
.subckt other vip vin
C0 vip vin 1p
.ends other
"""


def run(tmp_path, text, *extra, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    status = coupling.main(["--netlist", str(path), "--cell", "amp", "--nodes", "vip", "vin", "--name", "amp",
                            *extra])
    return status, capsys.readouterr()


def test_worst_coupling_sums_both_orders_and_leaves_out_supplies_and_own_terminals(tmp_path, capsys):
    status, out = run(tmp_path, NETLIST, "--exempt", "vdd", "vss", "--own", "vip:a1", capsys=capsys)
    assert status == 0
    assert "amp_summing_coupling_ff = 0.7700" in out.out
    assert "vin to out" in out.out
    assert "amp_device_coupling_ff = 2.4000" in out.out


def test_worst_in_either_order(tmp_path, capsys):
    larger = NETLIST.replace("C2 vin out 7.7e-16", "C2 out vin 4e-16")
    status, out = run(tmp_path, larger, "--exempt", "vdd", "vss", "--own", "vip:a1", capsys=capsys)
    assert status == 0
    assert "amp_summing_coupling_ff = 0.5100" in out.out
    assert "vip to boost" in out.out


def test_without_own_terminals_the_device_coupling_counts(tmp_path, capsys):
    status, out = run(tmp_path, NETLIST, "--exempt", "vdd", "vss", capsys=capsys)
    assert status == 0
    assert "amp_summing_coupling_ff = 2.4000" in out.out
    assert "device_coupling" not in out.out


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt amp", ".subckt amplifier"), "no subcircuit amp"),
    (NETLIST.replace("C4 vip vss 1.0e-14", "C4 vip vss ten"), "is not a number"),
    (NETLIST.replace(".ends amp\n", ""), "no .ends"),
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")), "no capacitor cards"),
])
def test_garbled_netlists_fail(tmp_path, capsys, text, message):
    status, out = run(tmp_path, text, capsys=capsys)
    assert status == 1
    assert message in out.err


def test_unknown_net_fails(tmp_path, capsys):
    status, out = run(tmp_path, NETLIST, "--own", "vip:a3", capsys=capsys)
    assert status == 1
    assert "net a3 is not in subcircuit amp" in out.err


def test_missing_file_fails(tmp_path, capsys):
    status = coupling.main(["--netlist", str(tmp_path / "none.spice"), "--cell", "amp", "--nodes", "vip",
                            "--name", "amp"])
    assert status == 1
