"""Settled states and their sources."""

from pathlib import Path

import pytest

from renvra import runner, states


@pytest.mark.parametrize("case", sorted(states.CASES))
def test_state_matches_the_sources(case):
    path = states.state_file(case)
    assert states.recorded_digest(path) == states.source_digest(), \
        f"{path.name} was made from other cells or benches: run make states and commit benches/states"


@pytest.mark.parametrize("case", sorted(states.CASES))
def test_state_holds_its_corners(case):
    text = states.state_file(case).read_text()
    for corner in states.CASES[case]["corners"]:
        assert f"state_at{states.corner_index(corner)}=1" in text


def test_pick_names_every_corner():
    text = (states.STATES / "pick.inc").read_text()
    for corner, (index, vdd, temp) in states.CORNERS.items():
        assert f"alterparam state={index}" in text and f"abs(supply - {vdd:g})" in text


def test_choice_picks_by_state():
    assert states.choice([(1, -1.0), (2, -1.0)]) == "-1.0000"
    assert states.choice([(1, -1.0), (4, -2.0)]) == "{state == 1 ? -1.0000 : -2.0000}"
    assert states.choice([(1, 1.0), (2, 2.0), (4, 4.0)]) == "{state == 1 ? 1.0000 : (state == 2 ? 2.0000 : 4.0000)}"


def test_last_row_gives_node_voltages(tmp_path):
    path = tmp_path / "case.state"
    path.write_text(" time vout xdut.vl2 vsupply#branch vdd_source trim0\n 1e-9 -4.9 -3.6 0.1 1.8 1.8\n 2e-9 -5.0 -3.7 0.1 1.8 1.8\n")
    assert states.node_voltages(path) == {"vout": -5.0, "xdut.vl2": -3.7}


def test_state_index_follows_supply_and_temperature():
    assert runner.state_index(".temp 0\n.param vdd=1.98\n") == 4
    with pytest.raises(RuntimeError, match="no settled state"):
        runner.state_index(".temp 50\n.param vdd=1.98\n")


def test_ship_codes_match_the_sources():
    assert states.recorded_digest(states.SHIP) == states.source_digest(), \
        "benches/states/ship.inc was made from other cells or benches: run make states and commit benches/states"
    codes = states.ship_codes()
    assert set(codes) == set(states.CORNERS)
    assert all(0 <= code <= 31 for code in codes.values())


def test_ship_code_follows_the_header():
    codes = states.ship_codes()
    header = ".temp 0\n.param vdd=1.98\n"
    assert states.ship_code(header) == codes["ff_cold"]
    with pytest.raises(RuntimeError):
        states.ship_code(".temp 50\n.param vdd=1.7\n")
