"""The comp_ramp driver's joining of its ramp runs' records (pewmod/comp_ramp.py)."""

from pathlib import Path

import numpy as np
import pytest

from pewmod import comp_ramp, comp_ramp_post
from pewmod.characterise import deck_body

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "comp_ramp_known.txt"
PERIOD = 7.8125e-6


def split_by_pass(tmp_path):
    """The known two-pass record as two one-pass run records, each starting at pass 0 and its own time."""
    lines = KNOWN.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:] if line.strip()]
    parts = []
    for number in (0, 1):
        chosen = [row for row in rows if float(row[1]) == number]
        start = float(chosen[0][0])
        part = tmp_path / f"part{number}.txt"
        part.write_text("\n".join([header] + [" ".join([repr(float(row[0]) - start + 2.75 * PERIOD), "0", *row[2:]])
                                              for row in chosen]) + "\n")
        parts.append(part)
    return parts


def test_joined_runs_give_the_figures_of_one_record(tmp_path):
    record = tmp_path / "comp_ramp_record.txt"
    record.write_text(comp_ramp.join_records(split_by_pass(tmp_path), PERIOD))
    joined = comp_ramp_post.figures(*comp_ramp_post.read_record(record, 1.2))
    whole = comp_ramp_post.figures(*comp_ramp_post.read_record(KNOWN, 1.2))
    assert [name for name, _, _ in joined] == [name for name, _, _ in whole]
    for (name, value, _), (_, expected, _) in zip(joined, whole):
        assert value == pytest.approx(expected, abs=1e-9), name


def test_joined_record_numbers_passes_and_keeps_time_in_order(tmp_path):
    text = comp_ramp.join_records(split_by_pass(tmp_path), PERIOD)
    table = np.array([line.split() for line in text.splitlines()[1:]], dtype=float)
    assert sorted(set(table[:, 1])) == [0.0, 1.0]
    assert np.all(np.diff(table[:, 0]) > 0)


def test_a_run_record_with_other_columns_is_refused(tmp_path):
    part = tmp_path / "part.txt"
    part.write_text("time pass level\n0 0 1\n")
    with pytest.raises(comp_ramp.RampRunError):
        comp_ramp.join_records([part], PERIOD)


def test_the_deck_has_one_settings_line():
    body = "\n".join(deck_lines())
    assert len(comp_ramp.SETTINGS.findall(body)) == 1


def deck_lines():
    return deck_body(comp_ramp.DECK)


def test_every_deck_setting_has_a_default():
    line = comp_ramp.SETTINGS.search("\n".join(deck_lines()))[0]
    names = {word.split("=")[0] for word in line.split()[1:]}
    assert names == set(comp_ramp.DEFAULTS)
