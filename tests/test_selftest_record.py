# ==========================================================================
# test_selftest_record.py    self-test record over mismatch samples
# ==========================================================================

import pytest

from measure import selftest_record
from measure.common import InputError

CONDITION = "ff_cold_temp_100_vdd_1.62"


def right_reads():
    return {cycle: (1 if cycle < 8 or 16 <= cycle < 24 else 0) for cycle in selftest_record.READS}


def write_run(folder, reads, passed, threshold_margin, sign_margin=110.0, reference=80.0):
    folder.mkdir(parents=True)
    lines = ["Circuit: selftest", "Note: echo lines follow"]
    lines += [f"read_{cycle} = {bit}" for cycle, bit in reads.items()]
    lines += [f"sign_margin_mv = {sign_margin}", f"threshold_margin_mv = {threshold_margin}",
              f"reference_least_mv = {reference}", f"pass = {passed}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_right_reads_are_not_listed(tmp_path):
    write_run(tmp_path / "run", right_reads(), 1, 20.0)
    assert selftest_record.wrong_reads(selftest_record.read_run(tmp_path / "run")) == []


def test_negative_threshold_reads_wrong(tmp_path):
    reads = right_reads()
    for cycle in (28, 29, 30, 31):
        reads[cycle] = 1
    write_run(tmp_path / "run", reads, 0, -3.0)
    assert selftest_record.wrong_reads(selftest_record.read_run(tmp_path / "run")) == [28, 29, 30, 31]


def test_positive_sign_read_wrong(tmp_path):
    reads = right_reads()
    reads[5] = 0
    write_run(tmp_path / "run", reads, 0, 12.0)
    assert selftest_record.wrong_reads(selftest_record.read_run(tmp_path / "run")) == [5]


@pytest.mark.parametrize("margins", [(25.0, 11.5), (11.5, 25.0)])
def test_least_margin_in_either_order(tmp_path, margins):
    for sample, margin in enumerate(margins, start=1):
        write_run(tmp_path / f"{CONDITION}_sample_{sample}", right_reads(), 1, margin)
    runs = selftest_record.collect(tmp_path, CONDITION)
    text = selftest_record.record(runs, CONDITION, "a test")
    least_sample = 2 if margins[1] < margins[0] else 1
    assert "2 of 2 samples passed" in text
    assert f"11.5 mV, in sample {least_sample}." in " ".join(text.split())


def test_samples_in_numeric_order(tmp_path):
    for sample in (10, 2, 1):
        write_run(tmp_path / f"{CONDITION}_sample_{sample}", right_reads(), 1, 20.0)
    assert [sample for sample, _ in selftest_record.collect(tmp_path, CONDITION)] == [1, 2, 10]


def test_failed_sample_is_counted(tmp_path):
    write_run(tmp_path / f"{CONDITION}_sample_1", right_reads(), 1, 20.0)
    reads = right_reads()
    reads[28] = 1
    write_run(tmp_path / f"{CONDITION}_sample_2", reads, 0, 19.7)
    text = selftest_record.record(selftest_record.collect(tmp_path, CONDITION), CONDITION, "a test")
    assert "1 of 2 samples passed" in text
    assert text.splitlines()[-2].split()[-1] == "28"


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_log_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(InputError):
        selftest_record.read_run(tmp_path / "run")


def test_missing_figure_is_refused(tmp_path):
    write_run(tmp_path / "run", right_reads(), 1, 20.0)
    log = tmp_path / "run" / "run.log"
    log.write_text(log.read_text().replace("threshold_margin_mv", "threshold_mv"))
    with pytest.raises(InputError):
        selftest_record.read_run(tmp_path / "run")


def test_garbled_read_is_refused(tmp_path):
    reads = right_reads()
    reads[12] = 0.5
    write_run(tmp_path / "run", reads, 1, 20.0)
    with pytest.raises(InputError):
        selftest_record.read_run(tmp_path / "run")


def test_no_samples_is_refused(tmp_path):
    with pytest.raises(InputError):
        selftest_record.collect(tmp_path, CONDITION)


def test_sample_without_figures_fails_the_command(tmp_path):
    write_run(tmp_path / f"{CONDITION}_sample_1", right_reads(), 1, 20.0)
    (tmp_path / f"{CONDITION}_sample_2").mkdir()
    out = tmp_path / "record.rst"
    status = selftest_record.main(["--runs", str(tmp_path), "--condition", CONDITION,
                                   "--source", "a test", "--out", str(out)])
    assert status == 1
    assert "no figures" in out.read_text()
