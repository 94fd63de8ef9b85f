import pytest

from pewmod import figures


def test_run_label_names_bench_corner_and_sample():
    assert figures.run_label("build/signoff/pewmod/spec/wake/tt_1v20_27c") == "wake, tt_1v20_27c"
    assert figures.run_label("x/comp_ramp/tt_1v20_27c_sample_3/") == "comp_ramp, tt_1v20_27c, mismatch sample 3"


def test_supply_read_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.param vdd=1.08\n.end\n")
    assert figures.vdd_of(tmp_path) == 1.08


def test_missing_deck_or_record_fails(tmp_path):
    with pytest.raises(ValueError):
        figures.vdd_of(tmp_path)
    (tmp_path / "run.sp").write_text("* title without a supply\n.end\n")
    with pytest.raises(ValueError):
        figures.vdd_of(tmp_path)
    with pytest.raises(ValueError):
        figures.main(["wake", str(tmp_path / "none"), str(tmp_path / "out.png")])


def test_garbled_log_figures_are_not_read(tmp_path):
    (tmp_path / "post.log").write_text("sigma_rise_mv = 0.192\nsigma_fall_mv = about 0.2\n")
    assert figures.printed_figures(tmp_path / "post.log") == {"sigma_rise_mv": 0.192}
