"""Sequencer supply estimate."""

import json
from pathlib import Path

import numpy as np
import pytest

from renvra import efficiency, logic_supply, ratio, runner, states
from test_efficiency import PERIOD, expected_efficiency, limit_cycle, write_case

CASES = Path(__file__).parent / "cases"

TINY = """.subckt sequencer_cells clk d0 d1 q1 q2 flags1 flags0 high VDD VSS
Vtie_high high VDD 0
X1 clk d0 VDD VSS VSS VDD VDD q1 sky130_fd_sc_hd__dfrtp_1
X2 d1 VSS VSS VSS VDD VDD q2 sky130_fd_sc_hd__nand2_1
X3 clk n9 VDD VSS VSS VDD VSS VSS VDD VDD flags1 flags0 sky130_fd_sc_hd__sdfbbn_1
X4 q1 VSS VSS VDD VDD n9 sky130_fd_sc_hd__inv_1
.ends sequencer_cells
"""

RUN_DECK = """* run at tt, 1.8 V, 27 C
.include /kit/models_fet.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vref=1.2
.include cells.spice
Vsupply vdd_source 0 {vdd}
"""

LOG = """logic_current       =  -5.762474e-06 from=  2.000000e-07 to=  4.500000e-07
clock_rise_last     =   4.00290e-07
clock_fall_last     =   4.25302e-07
"""


# The kit's cells are read from $PDK_ROOT, and a missing kit fails these tests
@pytest.fixture(scope="module")
def kit():
    return logic_supply.kit_cells(logic_supply.kit_spice())


def test_tiny_netlist_known_answer(kit):
    print("converting the tiny netlist case")
    text, used = logic_supply.subcircuit(logic_supply.read_netlist(CASES / "logic_tiny.json"), kit)
    assert text == TINY
    assert used == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__sdfbbn_1",
                    "sky130_fd_sc_hd__inv_1"]


def test_kit_cells_are_copied_verbatim(kit):
    source = logic_supply.kit_spice().read_text()
    pins, text = kit["sky130_fd_sc_hd__sdfbbn_1"]
    assert pins[-2:] == ["Q", "Q_N"]
    assert text.startswith(".subckt sky130_fd_sc_hd__sdfbbn_1 ") and text.endswith(".ends")
    assert text in source


def test_cell_the_kit_lacks_fails(kit):
    module = logic_supply.read_netlist(CASES / "logic_nokit.json")
    with pytest.raises(logic_supply.LogicSupplyError, match="sky130_fd_sc_hd__nokit_1, which the kit does not hold"):
        logic_supply.subcircuit(module, kit)


def test_unconnected_cell_pin_fails(kit):
    module = logic_supply.read_netlist(CASES / "logic_tiny.json")
    del module["cells"]["$abc$1$flop"]["connections"]["D"]
    with pytest.raises(logic_supply.LogicSupplyError, match=r"leaves \['D'\] unconnected"):
        logic_supply.subcircuit(module, kit)


def test_undriven_bit_fails(kit):
    module = logic_supply.read_netlist(CASES / "logic_tiny.json")
    module["cells"]["$abc$1$gate"]["connections"]["B"] = ["x"]
    with pytest.raises(logic_supply.LogicSupplyError, match="neither a net nor a constant"):
        logic_supply.subcircuit(module, kit)


def test_garbled_netlist_fails():
    with pytest.raises(logic_supply.LogicSupplyError, match="not a readable JSON netlist"):
        logic_supply.read_netlist(CASES / "logic_garbled.json")


def test_netlist_without_the_module_fails(tmp_path):
    path = tmp_path / "other.json"
    path.write_text(json.dumps({"modules": {"counter": {"ports": {}, "cells": {}}}}))
    with pytest.raises(logic_supply.LogicSupplyError, match="no module sequencer"):
        logic_supply.read_netlist(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic_supply.LogicSupplyError, match="run make rtl first"):
        logic_supply.read_netlist(tmp_path / "absent.json")


def test_missing_input_port_fails():
    ports = logic_supply.port_bits(logic_supply.read_netlist(CASES / "logic_tiny.json"))
    with pytest.raises(logic_supply.LogicSupplyError, match="lacks the inputs"):
        logic_supply.deck("* header\n", ports, 12, 0, "kit.spice", "cells.spice")


def test_deck_drives_every_input():
    names = ["clk", "clk_free", "rst_n", "en", *(f"set{bit}" for bit in range(6)), "all_stages", "pump"]
    ports = [(name, "input", number) for number, name in enumerate(names, start=2)] + [("ready", "output", 20)]
    text = logic_supply.deck(".temp 27\n", ports, 12, 1, "kit.spice", "cells.spice")
    print("checking the pins of the estimate deck at SET 12, ALL_STAGES 1")
    for name, level in [("set0", "0"), ("set1", "0"), ("set2", "{vdd}"), ("set3", "{vdd}"), ("set4", "0"),
                        ("set5", "0"), ("all_stages", "{vdd}"), ("en", "{vdd}"), ("clk", "0"), ("pump", "0")]:
        assert f"\nV{name} {name} 0 {level}\n" in text
    assert f"\nXSEQUENCER {' '.join(names)} ready logic_vdd 0 sequencer_cells\n" in text
    assert "\n.tran 5n 4.5e-07\n" in text


def test_header_is_taken_up_to_the_cells():
    header = logic_supply.header_from_deck(RUN_DECK)
    assert header.splitlines() == RUN_DECK.splitlines()[1:6]


def test_header_without_the_cells_line_fails():
    with pytest.raises(logic_supply.LogicSupplyError, match=r"no line \.include cells\.spice"):
        logic_supply.header_from_deck(RUN_DECK.replace(".include cells.spice\n", ""))


def test_log_known_answer():
    assert logic_supply.read_log(LOG, "run.log") == pytest.approx(5.762474e-6)


def test_log_without_a_measure_fails():
    with pytest.raises(RuntimeError, match="no measure logic_current"):
        logic_supply.read_log(LOG.splitlines(keepends=True)[1] + LOG.splitlines(keepends=True)[2], "run.log")


def test_log_with_a_stopped_clock_fails():
    stopped = LOG.replace("clock_fall_last     =   4.25302e-07", "clock_fall_last     =   1.25302e-07")
    with pytest.raises(RuntimeError, match="free clock did not make 5 edges"):
        logic_supply.read_log(stopped, "run.log")


def test_log_with_a_negative_current_fails():
    with pytest.raises(RuntimeError, match="not positive"):
        logic_supply.read_log(LOG.replace("-5.762474e-06", "5.762474e-06"), "run.log")


def expected_with_logic(logic_current, charge=60e-12):
    power_out = 5.0 * 200e-6
    power_in = 1.8 * charge / PERIOD + 1.2 * 1e-6 + 1.8 * logic_current
    return 100 * power_out / power_in


def test_efficiency_counts_the_logic_supply():
    time, columns = limit_cycle(6)
    result = efficiency.efficiency(time, columns, logic_current=20e-6)
    print(f"efficiency {result['efficiency_pct']:.3f} % with 20 uA of logic")
    assert result["efficiency_pct"] == pytest.approx(expected_with_logic(20e-6), rel=2e-3)
    assert result["efficiency_without_logic_pct"] == pytest.approx(expected_efficiency(), rel=2e-3)
    assert result["logic_supply_ua"] == pytest.approx(20)
    assert result["efficiency_pct"] < result["efficiency_without_logic_pct"] - 1.5


def test_efficiency_without_logic_is_unchanged():
    time, columns = limit_cycle(6)
    assert efficiency.efficiency(time, columns) == efficiency.efficiency(*limit_cycle(6))
    assert "logic_supply_ua" not in efficiency.efficiency(time, columns)


def test_idle_current_counts_the_logic_supply():
    time, columns = limit_cycle(7, charge=30e-12, load=5e-6)
    result = efficiency.idle_current(time, columns, logic_current=6e-6)
    assert result["idd_ua"] == pytest.approx(1e6 * 30e-12 / PERIOD + 6, rel=2e-3)
    assert result["idd_without_logic_ua"] == pytest.approx(1e6 * 30e-12 / PERIOD, rel=2e-3)


def test_negative_logic_current_fails():
    time, columns = limit_cycle(6)
    with pytest.raises(ValueError, match="negative"):
        efficiency.efficiency(time, columns, logic_current=-1e-6)


def test_command_prints_the_logic_supply(tmp_path, monkeypatch, capsys):
    time, columns = limit_cycle(6)
    write_case(tmp_path / "waves.txt", columns, time)
    (tmp_path / "run.sp").write_text(RUN_DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    asked = []

    def fake_estimate(folder, header, setcode, all_stages):
        asked.append((Path(folder), header, setcode, all_stages))
        return 20e-6

    monkeypatch.setattr(logic_supply, "estimate", fake_estimate)
    efficiency.main([str(tmp_path / "waves.txt"), "--logic-set", "12"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert asked == [(tmp_path, logic_supply.header_from_deck(RUN_DECK), 12, 0)]
    assert float(printed["efficiency_pct"]) == pytest.approx(expected_with_logic(20e-6), rel=2e-3)
    assert float(printed["efficiency_without_logic_pct"]) == pytest.approx(expected_efficiency(), rel=2e-3)
    assert float(printed["logic_supply_ua"]) == pytest.approx(20)


def test_command_outside_a_run_folder_fails(tmp_path, monkeypatch):
    time, columns = limit_cycle(6)
    write_case(tmp_path / "waves.txt", columns, time)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        efficiency.main([str(tmp_path / "waves.txt"), "--logic-set", "50"])


# Give each ratio run its own estimate, then swap them, so a mix-up shows
@pytest.mark.parametrize("currents", [{0: 5e-6, 1: 25e-6}, {0: 25e-6, 1: 5e-6}])
def test_ratio_counts_each_run_its_own_logic_supply(tmp_path, monkeypatch, capsys, currents):
    charges = {0: 60e-12, 1: 120e-12}
    for all_stages, charge in charges.items():
        time, columns = limit_cycle(12, charge=charge)
        columns["vout"] = columns["vout"] * 0.24
        write_case(tmp_path / f"run{all_stages}.txt", columns, time + ratio.SETTLE)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(states, "ship_code", lambda header_text: 16)
    monkeypatch.setattr(runner, "settled", lambda name, folder, header_text, netlist, setcode, all_stages, **rest:
                        tmp_path / f"run{all_stages}.txt")
    monkeypatch.setattr(logic_supply, "estimate", lambda folder, header_text, setcode, all_stages: currents[all_stages])

    ratio.main()
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    expected = {}
    for all_stages, charge in charges.items():
        power_in = 1.8 * charge / PERIOD + 1.2e-6 + 1.8 * currents[all_stages]
        expected[all_stages] = 100 * 1.2 * 200e-6 / power_in
    print(f"ratio {printed['ratio']:.4f} with {currents}")
    assert printed["logic_supply_one_ua"] == pytest.approx(1e6 * currents[0])
    assert printed["logic_supply_all_ua"] == pytest.approx(1e6 * currents[1])
    assert printed["efficiency_one_pct"] == pytest.approx(expected[0], rel=2e-3)
    assert printed["efficiency_all_pct"] == pytest.approx(expected[1], rel=2e-3)
    assert printed["ratio"] == pytest.approx(expected[0] / expected[1], rel=4e-3)
    assert np.isfinite(printed["ratio"])
