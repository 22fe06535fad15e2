"""Command-bench plumbing."""

from pathlib import Path

import pytest

from renvra import runner


def test_bench_inputs_read_the_signoff_environment(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 85\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    folder, netlist, header = runner.bench_inputs()
    assert folder == tmp_path and netlist.endswith("cells.spice") and header == ".temp 85\n"


def test_bench_inputs_without_signoff_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(KeyError):
        runner.bench_inputs()


def test_command_exits_non_zero_on_failure(capsys):
    def broken():
        raise ValueError("no cycles")

    with pytest.raises(SystemExit) as stop:
        runner.command(broken, "renvra.test")
    assert stop.value.code == 1
    assert "renvra.test: no cycles" in capsys.readouterr().err


@pytest.mark.parametrize("setcode, all_stages, count", [(12, 0, 1), (13, 0, 2), (25, 0, 2), (26, 0, 3), (39, 0, 4), (12, 1, 4)])
def test_stage_count_follows_the_map(setcode, all_stages, count):
    assert runner.stage_count(setcode, all_stages) == count


def test_measure_reads_the_last_value():
    text = "worst_error_pct     =  1.500000e+00\nother = 2\nworst_error_pct = 2.25e+00\n"
    assert runner.measure(text, "worst_error_pct") == 2.25


def test_missing_measure_fails():
    with pytest.raises(RuntimeError, match="no measure worst_error_pct"):
        runner.measure("mean0 = -1.2\n", "worst_error_pct")


def test_deck_includes_become_absolute(tmp_path, monkeypatch):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.include fixture.inc\n.include $ROOT/cells/renvra.spice\n.end\n")
    started = {}

    class Finished:
        returncode = 0

        def wait(self):
            return 0

    def fake_popen(command, **options):
        started["deck"] = Path(command[-1]).read_text()
        return Finished()

    monkeypatch.setattr(runner, "link_logic", lambda folder: Path(folder) / "logic_settled.spice")
    monkeypatch.setattr(runner.subprocess, "Popen", fake_popen)
    runner.start_deck(deck, tmp_path / "run", "* header", "cells.spice")
    assert f".include {tmp_path.resolve()}/fixture.inc" in started["deck"]
    assert f".include {runner.ROOT}/cells/renvra.spice" in started["deck"]
    assert started["deck"].startswith("Title\n* header\n.include cells.spice\n")
