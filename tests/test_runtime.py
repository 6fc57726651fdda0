# run-time table

import pytest

from scripts import runtime


def test_command_seconds_reads_the_childrens_line():
    text = "code_error_lsb = 0\n0m0.010s 0m0.002s\n2m3.500s 0m1.250s\n"
    assert runtime.command_seconds(text) == pytest.approx(123.5 + 1.25)


def test_command_seconds_needs_both_lines():
    with pytest.raises(ValueError):
        runtime.command_seconds("code_error_lsb = 0\n1m0.000s 0m0.000s\n")


def test_deck_seconds_sums_every_analysis():
    text = "Total analysis time (seconds) = 1.5\nx = 2\nTotal analysis time (seconds) = 60.25\n"
    assert runtime.deck_seconds(text) == pytest.approx(61.75)


def test_deck_seconds_fails_without_a_time():
    with pytest.raises(ValueError):
        runtime.deck_seconds("Total elapsed time (seconds) = 3.0\n")


def test_corner_of_strips_the_sample():
    assert runtime.corner_of("fast_hot_sample_10") == "fast_hot"
    assert runtime.corner_of("slow_cold") == "slow_cold"


def test_collect_sums_samples_and_lists_runs_without_a_time(tmp_path):
    for name, text in (("typ", "0m0.0s 0m0.0s\n1m0.000s 0m0.000s\n"),
                       ("typ_sample_1", "0m0.0s 0m0.0s\n0m30.000s 0m0.000s\n")):
        folder = tmp_path / "spec" / "dacstatic" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    (tmp_path / "spec" / "track" / "slow_cold").mkdir(parents=True)
    seconds, counts, missing = runtime.collect(tmp_path)
    assert seconds == {("dacstatic", "typ"): pytest.approx(90.0)}
    assert counts[("dacstatic", "typ")] == 2
    assert len(missing) == 1 and "track" in missing[0]


def test_collect_names_the_reruns_of_a_fault(tmp_path):
    folder = tmp_path / "faults" / "comp_narrow_pair" / "run" / "spec" / "noise" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = 12\n")
    seconds, counts, missing = runtime.collect(tmp_path)
    assert seconds == {("noise (comp_narrow_pair)", "fast_hot"): pytest.approx(12.0)}
    assert not missing
