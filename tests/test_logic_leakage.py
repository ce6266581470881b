import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_leakage  # noqa: E402
from logic_leakage import LeakageError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_leakage"

# 4 dfrtp_1 at 18 nW, 3 buf_1 at the mean of 1 nW and 3 nW, 2 inv_1 at 3.6 nW, over 1.8 V
TINY_LIBERTY_UA = (4 * 18.0 + 3 * 2.0 + 2 * 3.6) / 1.8 * 1e-3


def text(name):
    return (CASES / name).read_text()


def tiny_design():
    return logic_leakage.load_design(CASES, liberty=CASES / "tiny.lib", cell_netlist=CASES / "tiny.spice")


@pytest.fixture(autouse=True)
def tiny_names(monkeypatch):
    monkeypatch.setattr(logic_leakage, "NETLIST_NAME", "tiny.v")
    monkeypatch.setattr(logic_leakage, "PLACEMENT_NAME", "tiny.def")


# netlist

def test_netlist_counts_each_cell():
    netlist = logic_leakage.parse_verilog(text("tiny.v"))
    assert netlist.module == "tiny"
    assert netlist.counts() == Counter({"dfrtp_1": 4, "buf_1": 3, "inv_1": 2})
    assert netlist.ports["word"] == ("output", ["word[0]", "word[1]"])
    assert netlist.ports["sa"][0] == "input"


def test_netlist_keeps_escaped_names_and_open_pins():
    netlist = logic_leakage.parse_verilog(text("tiny.v"))
    flops = {instance.name: instance for instance in netlist.instances}
    assert flops["bits[1]$_DFF_"].pins["Q"] == "bits[1]"
    assert flops["bits[1]$_DFF_"].pins["D"] == "sa[1]"
    assert flops["spare_a"].pins["Q"] is None
    assert flops["spare_a"].pins["D"] == "0"
    assert netlist.aliases == [("low", "0")]


def test_placement_adds_fill_and_tap_cells():
    design = tiny_design()
    assert len(design.instances) == 14
    assert Counter(instance.cell for instance in design.physical) == Counter({"fill_1": 2, "fill_2": 1, "tap_1": 2})


def test_placement_must_hold_every_netlist_instance():
    netlist = logic_leakage.parse_verilog(text("tiny.v"))
    components = logic_leakage.parse_def_components(text("tiny.def"))
    del components["output1"]
    with pytest.raises(LeakageError, match="not in the placement"):
        logic_leakage.physical_cells(netlist, components)
    components = logic_leakage.parse_def_components(text("tiny.def"))
    components["output1"] = "inv_1"
    with pytest.raises(LeakageError, match="in the placement"):
        logic_leakage.physical_cells(netlist, components)


def test_placement_count_must_match():
    with pytest.raises(LeakageError, match="declares 15"):
        logic_leakage.parse_def_components(text("tiny.def").replace("COMPONENTS 14", "COMPONENTS 15"))


def test_garbled_netlist_fails():
    with pytest.raises(LeakageError, match="line 7"):
        logic_leakage.parse_verilog(text("garbled.v"))


@pytest.mark.parametrize("old, new, message", [
    ("(.A(\\bits[0] ),", "(.A(bits0),", "not declared"),
    (".X(word[0]));", ".X(word[2]));", "out of range"),
    (".X(word[0]));", ".X(word));", "whole bus"),
    ("endmodule", "endmodule\nmodule other ();", "after endmodule"),
    (" assign low = 1'b0;\n", " assign low = {1'b0};\n", "cannot read"),
])
def test_netlist_errors(old, new, message):
    with pytest.raises(LeakageError, match=message):
        logic_leakage.parse_verilog(text("tiny.v").replace(old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LeakageError, match="cannot read"):
        logic_leakage.load_design(tmp_path, liberty=CASES / "tiny.lib", cell_netlist=CASES / "tiny.spice")


def test_flow_folder_without_netlist_fails(tmp_path):
    with pytest.raises(LeakageError, match="found 0"):
        logic_leakage.results_folder(tmp_path)
    with pytest.raises(LeakageError, match="no flow folder"):
        logic_leakage.results_folder(tmp_path / "absent")


def test_flow_folder_finds_its_results(tmp_path):
    results = tmp_path / "results" / "sky130hd" / "tiny" / "base"
    results.mkdir(parents=True)
    (results / "tiny.v").write_text(text("tiny.v"))
    assert logic_leakage.results_folder(tmp_path) == results


# liberty

def test_liberty_sum():
    design = tiny_design()
    counts = Counter(instance.cell for instance in design.instances)
    assert logic_leakage.liberty_leakage_ua(counts, design.library, design.cells) == pytest.approx(
        TINY_LIBERTY_UA, rel=1e-9)


@pytest.mark.parametrize("old, new, factor", [
    ('"1nW"', '"1pW"', 1e-3),
    ('"1nW"', '"10uW"', 1e4),
    ("nom_voltage : 1.8000000000", "nom_voltage : 0.9000000000", 2.0),
])
def test_liberty_units_and_voltage(old, new, factor):
    design = tiny_design()
    library = logic_leakage.read_library(text("tiny.lib").replace(old, new))
    counts = Counter(instance.cell for instance in design.instances)
    assert logic_leakage.liberty_leakage_ua(counts, library, design.cells) == pytest.approx(
        factor * TINY_LIBERTY_UA, rel=1e-9)


def test_liberty_prefers_cell_leakage_power():
    library = logic_leakage.read_library(text("tiny.lib"))
    assert library.cells["dfrtp_1"].leakage == pytest.approx(18.0)
    assert library.cells["buf_1"].leakage == pytest.approx(2.0)
    assert library.cells["dfrtp_1"].storage and not library.cells["buf_1"].storage
    assert library.cells["inv_1"].pins["Y"] == ("output", "(!A)")


def test_cell_missing_from_liberty_fails():
    design = tiny_design()
    with pytest.raises(LeakageError, match="nand2_1 is not in the Liberty"):
        logic_leakage.liberty_leakage_ua(Counter({"inv_1": 1, "nand2_1": 1}), design.library, design.cells)


def test_cell_with_devices_missing_from_liberty_fails():
    design = tiny_design()
    design.cells["fill_1"].devices.append(["X0", "VPWR", "VGND", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt"])
    with pytest.raises(LeakageError, match="fill_1 is not in the Liberty"):
        logic_leakage.liberty_leakage_ua(Counter({"fill_1": 1}), design.library, design.cells)


@pytest.mark.parametrize("old, new, message", [
    ('"1nW"', '"1nJ"', "leakage_power_unit"),
    ("    nom_voltage : 1.8000000000;\n", "", "nom_voltage"),
    ("cell_leakage_power : 3.6000000000", "cell_leakage_power : nan", "not finite"),
    ("cell_leakage_power : 18.000000000;\n", "", None),
])
def test_liberty_errors(old, new, message):
    changed = text("tiny.lib").replace(old, new)
    if message is None:
        # without its cell_leakage_power the flop falls back to the mean of its entries
        assert logic_leakage.read_library(changed).cells["dfrtp_1"].leakage == pytest.approx(20.0)
        return
    with pytest.raises(LeakageError, match=message):
        logic_leakage.read_library(changed)


def test_garbled_liberty_fails():
    with pytest.raises(LeakageError, match="line 5"):
        logic_leakage.read_library(text("garbled.lib"))


def test_truncated_liberty_fails():
    with pytest.raises(LeakageError, match="ends inside"):
        logic_leakage.read_library(text("tiny.lib").rstrip().rstrip("}"))


# cell netlists and deck

def test_cell_netlist():
    cells = logic_leakage.parse_spice_cells(text("tiny.spice"))
    assert cells["dfrtp_1"].ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(cells["dfrtp_1"].devices) == 6
    assert cells["fill_1"].devices == [] and cells["tap_1"].ports == ["VGND", "VPWR"]
    assert logic_leakage.output_stage_gate(cells["dfrtp_1"], "Q") == "slave"
    with pytest.raises(LeakageError, match="one inverter"):
        logic_leakage.output_stage_gate(cells["dfrtp_1"], "D")


def test_garbled_cell_netlist_fails():
    with pytest.raises(LeakageError, match="line 4"):
        logic_leakage.parse_spice_cells(text("tiny.spice").replace("X0 VGND A Y", "Q0 VGND A Y", 1))
    with pytest.raises(LeakageError, match="ends inside"):
        logic_leakage.parse_spice_cells(text("tiny.spice").rsplit(".ends", 1)[0])


def test_deck_traces_word_to_its_flops():
    deck = logic_leakage.Deck(tiny_design())
    assert len(deck.flops) == 4
    traced = {bit: (flop[0].name, inverted) for flop, inverted, bit in deck.word_flops()}
    assert traced == {0: ("bits[0]$_DFF_", False), 1: ("bits[1]$_DFF_", True)}
    flop = next(flop for flop in deck.flops if flop[0].name == "bits[0]$_DFF_")
    assert flop[4] == "x0.slave"


def test_deck_writes_word_through_inverters():
    deck = logic_leakage.Deck(tiny_design())
    assert deck.writes(lambda bit: 1) == {"x0.slave": "0", "x1.slave": "vdd"}
    assert deck.writes(lambda bit: 0) == {"x0.slave": "vdd", "x1.slave": "0"}


def test_deck_holds_power_down():
    deck = logic_leakage.Deck(tiny_design())
    lines = deck.text("tiny", deck.writes(lambda bit: 1)).splitlines()
    assert lines[0] == "tiny"
    assert f"vpd {deck.node('pd')} 0 pwl(0 0 {logic_leakage.RAMP}n {logic_leakage.VDD})" in lines
    assert any(line.startswith(f"vpor {deck.node('por_n')} 0 pwl(0 0 ") for line in lines)
    assert any(line.startswith(f"vclk {deck.node('clk')} 0 pulse(0 ") for line in lines)
    assert f"vlow1 {deck.node('sa[0]')} 0 0" in lines and f"vlow2 {deck.node('sa[1]')} 0 0" in lines
    assert "swrite0 x0.slave 0 write 0 write_switch" in lines
    assert "swrite1 x1.slave vdd write 0 write_switch" in lines
    assert sum(line.startswith("x") for line in lines) == 14
    assert any(line.startswith(".tran") and line.endswith(f" {logic_leakage.MAX_STEP}n") for line in lines)
    spare = next(line for line in lines if line.startswith("x3 "))
    assert spare.split()[2] == "0"
    assert not any(line.startswith("swrite") for line in deck.text("tiny", {}).splitlines())


def test_open_input_fails():
    design = tiny_design()
    design.netlist.instances[0].pins["D"] = None
    with pytest.raises(LeakageError, match="input D of bits"):
        logic_leakage.Deck(design)


def test_missing_control_port_fails():
    design = tiny_design()
    design.netlist.ports.pop("por_n")
    with pytest.raises(LeakageError, match="por_n"):
        logic_leakage.Deck(design).text("tiny", {})


# simulation results

def test_settled_current():
    values = {"supply0": -0.1682e-6, "supply1": -0.1683e-6}
    assert logic_leakage.settled_current_ua(values) == pytest.approx(0.1683, rel=1e-9)


@pytest.mark.parametrize("values, message", [
    ({"supply0": -0.2e-6, "supply1": -0.1e-6}, "not settled"),
    ({"supply0": -0.1e-6, "supply1": -0.2e-6}, "not settled"),
    ({"supply0": 0.1e-6, "supply1": 0.1e-6}, "not positive"),
])
def test_unsettled_or_reversed_current_fails(values, message):
    with pytest.raises(LeakageError, match=message):
        logic_leakage.settled_current_ua(values)


def test_measures_are_read_and_checked():
    output = "supply0             =  -1.684815e-07 from=  2.0e-06 to=  3.0e-06\nq0 = 1.98\n"
    assert logic_leakage.parse_measures(output, ["supply0", "q0"]) == {"supply0": -1.684815e-07, "q0": 1.98}
    with pytest.raises(LeakageError, match="no q1"):
        logic_leakage.parse_measures(output, ["supply0", "q1"])
    with pytest.raises(LeakageError, match="not finite"):
        logic_leakage.parse_measures("supply0 = nan\n", ["supply0"])
    with pytest.raises(LeakageError, match="not a number"):
        logic_leakage.parse_measures("supply0 = failed\n", ["supply0"])


def test_levels():
    assert logic_leakage.level(0.05, "q") == 0
    assert logic_leakage.level(1.9, "q") == 1
    with pytest.raises(LeakageError, match="between the rails"):
        logic_leakage.level(1.0, "q")


def test_checkerboard_alternates_along_rows_and_columns():
    assert [logic_leakage.checkerboard(bit) for bit in (0, 1, 15, 16, 17, 255)] == [0, 1, 1, 1, 0, 0]
    assert sum(logic_leakage.checkerboard(bit) for bit in range(256)) == 128


@pytest.mark.parametrize("zero, board", [(0.17, 0.19), (0.19, 0.17)])
def test_spice_figure_is_the_larger_state(zero, board):
    figures = logic_leakage.spice_figures(zero, board)
    assert figures["leakage_spice_ua"] == 0.19
    assert figures["leakage_spice_zero_ua"] == zero
    assert figures["leakage_spice_checkerboard_ua"] == board
