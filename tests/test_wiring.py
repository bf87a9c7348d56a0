import pytest

from auroraring import wiring
from auroraring.wiring import RING_NODES, WiringError


def netlist(extra=(), skip=()):
    """Each ring node n<k> with (k + 1) fF to vss and a device line that must be ignored."""
    lines = [".subckt auroraring_core n0 vss", "X0 n1 n0 vss vss sg13_lv_nmos w=1u l=0.13u"]
    for index, node in enumerate(RING_NODES):
        if node not in skip:
            lines.append(f"Cw{index} {node} vss {index + 1}e-15")
    return lines + list(extra) + [".ends"]


def test_known_answer():
    elements = wiring.capacitors(netlist(["Cx n2 n3 2f", "Cy n5 xstage6_inv0 0.0005p"]))
    total = wiring.node_wiring(elements, RING_NODES)
    assert total["n0"] == pytest.approx(1e-15)
    assert total["n2"] == pytest.approx(5e-15)
    assert total["n3"] == pytest.approx(6e-15)
    assert total["n5"] == pytest.approx(6.5e-15)
    assert total["n17"] == pytest.approx(18e-15)


def test_coupling_counts_once_for_each_node():
    total = wiring.node_wiring([("n0", "n1", 3e-15), ("n1", "n0", 1e-15)], ["n0", "n1"])
    assert total == {"n0": pytest.approx(4e-15), "n1": pytest.approx(4e-15)}


@pytest.mark.parametrize("heavy", ["n0", "n17"])
def test_worst_in_either_order(tmp_path, heavy):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(netlist([f"Cz {heavy} vdd 30f"])))
    lines = wiring.report(str(path))
    expected = 31.0 if heavy == "n0" else 48.0
    assert f"ring_node_max_ff = {expected:.3f}" in lines
    assert f"* worst {heavy}" in lines
    assert "tap_node_ff = 5.000" in lines
    assert "dummy_node_ff = 14.000" in lines


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("1.5e-15", 1.5e-15), ("0.0015p", 1.5e-15),
                                          ("2fF", 2e-15), ("c=3f", 3e-15)])
def test_values(text, farads):
    assert wiring.capacitors([f"C1 a b {text}"])[0][2] == pytest.approx(farads)


def test_missing_node():
    with pytest.raises(WiringError, match="n13"):
        wiring.node_wiring(wiring.capacitors(netlist(skip=["n13"])), RING_NODES)


@pytest.mark.parametrize("line", ["C9 n3 vss", "C9 n3 vss 1.2x", "C9 n3 vss abc", "C9 n3 vss -1f"])
def test_garbled_line(line):
    with pytest.raises(WiringError):
        wiring.capacitors(netlist([line]))


def test_no_capacitor():
    with pytest.raises(WiringError):
        wiring.capacitors(["X0 a b c d sg13_lv_nmos", ".ends"])


def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) != 0
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(netlist(["C9 n3 vss"])))
    assert wiring.main([str(bad)]) != 0
    assert "ring_node_max_ff" not in capsys.readouterr().out
