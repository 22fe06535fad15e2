"""Cost table of a sign-off run."""

import os

import pytest

from renvra import cost


def make_run(folder, name, start, seconds, stop_time):
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    (folder / ("waves.txt" if name == "run" else f"{name}.txt")).write_text(f"time vout\n0 0\n{stop_time:e} -5\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_known_answer(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "eff_5v0" / "tt", "run", 1000, 120, 3e-6)
    make_run(spec / "trim" / "tt", "measure", 2000, 60, 2.5e-6)
    make_run(spec / "trim" / "tt", "trimmed", 2100, 240, 2.5e-6)
    text = cost.table(spec)
    assert "| eff_5v0 | 1 | 2.0 | 2.0 | 3.0 | 40 |" in text
    assert "| trim | 2 | 5.0 | 4.0 | 5.0 | 60 |" in text
    assert "| all | 3 | 7.0 | | 8.0 | 52 |" in text


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        cost.table(tmp_path / "spec")
