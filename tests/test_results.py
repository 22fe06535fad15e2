"""The README's results table from a signoff run."""

from renvra import results


def test_figures_of_a_row_that_errored_come_from_the_run_logs(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    (tmp_path / "eff_5v0" / "tt").mkdir(parents=True)
    (tmp_path / "eff_5v0" / "tt" / "post.log").write_text("reading waves.txt\nefficiency_pct = 52.1063\ncycles = 32\n")
    (tmp_path / "eff_5v0" / "ss_cold").mkdir(parents=True)
    (tmp_path / "eff_5v0" / "ss_cold" / "post.log").write_text("renvra.efficiency: not regulating\n")
    results.main([str(tmp_path / "values.csv")])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| efficiency_5v0 |"))
    cells = [text.strip() for text in row.strip("|").split("|")]
    assert cells[2:6] == ["52.1", "", "no figure", ""]


def test_a_corner_outside_the_row_is_left_empty(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    (tmp_path / "idle" / "ss_hot").mkdir(parents=True)
    (tmp_path / "idle" / "ss_hot" / "post.log").write_text("idd_ua = 50\n")
    results.main([str(tmp_path / "values.csv")])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| idle_supply_current |"))
    assert "50" not in row


def test_a_missed_row_outside_the_pending_list_is_not_met(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "clock_edge,tt,1.5,ns,schematic\nclock_edge,ss_hot,2.3,ns,schematic\n")
    results.main([str(tmp_path / "values.csv")])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| clock_edge |"))
    assert row.endswith("| missed, not in signoff/pending |")


def test_a_row_with_a_corner_that_printed_nothing_is_not_met(tmp_path, capsys):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "clock_edge,tt,1.5,ns,schematic\nclock_edge,ss_hot,1.8,ns,schematic\n"
                                         "clock_edge,ss_cold,1.8,ns,schematic\n")
    (tmp_path / "clockgen" / "ff_cold").mkdir(parents=True)
    (tmp_path / "clockgen" / "ff_cold" / "run.log").write_text("clockgen bench: transient done\n")
    results.main([str(tmp_path / "values.csv")])
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| clock_edge |"))
    assert row.endswith("| 1.5 | 1.8 | 1.8 | no figure | not measured |")
