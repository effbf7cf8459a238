import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gate_spice  # noqa: E402
from gate_spice import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "gates"
PORTS = ["y", "s", "b[1]", "b[0]", "a"]


def convert(name, ports=PORTS):
    return gate_spice.convert(
        (CASES / name).read_text(),
        (CASES / "kit.spice").read_text(),
        (CASES / "kit_blackbox.v").read_text(),
        "small_gates",
        ports,
    )


def instance_lines(text):
    top = text.split(".ends small_gates")[0]
    return {line.split()[0]: line.split()[1:] for line in top.splitlines()[1:]}


def test_ports_in_the_given_order_after_the_supplies():
    text, _ = convert("small.v")
    assert text.splitlines()[0] == ".subckt small_gates vddd vss y s b_1 b_0 a"


def test_pins_in_the_kit_order_with_supplies_on_the_rails():
    text, count = convert("small.v")
    lines = instance_lines(text)
    assert count == 5
    assert lines["x_2_"] == ["count_0", "b_1", "vss", "vss", "vddd", "vddd", "nc__2__cout", "_3_", "cell_ha"]
    assert lines["xout"] == ["_3_", "vss", "vss", "vddd", "vddd", "y", "cell_inv"]


def test_escaped_names_and_bus_bits_renamed():
    lines = instance_lines(convert("small.v")[0])
    assert lines["xcount_0__inv"][-2] == "count_0"
    assert lines["xspare"][0] == "b_0"


def test_alias_joins_the_tie_output_to_its_port():
    lines = instance_lines(convert("small.v")[0])
    assert lines["xtie__1"] == ["vss", "vss", "vddd", "vddd", "s", "nc_tie__1_lo", "cell_tie"]


def test_unconnected_outputs_on_their_own_nodes():
    lines = instance_lines(convert("small.v")[0])
    floating = [node for nodes in lines.values() for node in nodes if node.startswith("nc_")]
    assert sorted(floating) == ["nc__2__cout", "nc_tie__1_lo"]


def test_tap_dropped_and_only_used_cells_copied():
    text, _ = convert("small.v")
    assert "tap" not in text.lower()
    assert text.count(".subckt cell_inv ") == 1
    assert ".subckt cell_ha A B VGND VNB VPB VPWR COUT SUM" in text


def test_kit_cells_copied_as_they_are():
    text, _ = convert("small.v")
    inverter = text.split(".subckt cell_inv")[1].split(".ends")[0].strip().splitlines()
    assert inverter[1] == "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    tie = text.split(".subckt cell_tie")[1].split(".ends")[0]
    assert "XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u" in tie


def test_port_list_must_match_the_module():
    with pytest.raises(NetlistError, match="differ"):
        convert("small.v", ["y", "s", "b[1]", "a"])
    with pytest.raises(NetlistError, match="differ"):
        convert("small.v", PORTS + ["extra"])


def test_floating_input_fails():
    with pytest.raises(NetlistError, match="input B of half"):
        convert("floating.v", ["y", "a"])


def test_garbled_connection_fails():
    with pytest.raises(NetlistError):
        convert("garbled.v", ["y", "a"])


def test_two_nets_with_one_spice_name_fail():
    with pytest.raises(NetlistError, match="both become n_1"):
        convert("clash.v", ["y", "a"])


def test_missing_file_fails(tmp_path):
    status = gate_spice.main(
        [
            str(CASES / "absent.v"),
            str(tmp_path / "out.spice"),
            "--kit-spice",
            str(CASES / "kit.spice"),
            "--blackbox",
            str(CASES / "kit_blackbox.v"),
            "--subckt",
            "small_gates",
            "--ports",
            "y a",
        ]
    )
    assert status == 1
    assert not (tmp_path / "out.spice").exists()
