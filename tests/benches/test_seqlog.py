# ------------------------------------------------------------------------------
# test_seqlog.py   trim records of the converter_seq log
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import seqlog  # noqa: E402

CASE = ROOT / "tests" / "cases" / "converter_seq_trims.log"


def test_trims_read_in_order():
    log = seqlog.read(CASE)
    assert len(log.trims) == 27
    first = log.trims[0]
    assert (first.cycle, first.trim_os, first.trim_ml, first.trim_hm) == (0, 32, 16, 16)
    assert first.t_ns == pytest.approx(156.25)
    assert [item.cycle for item in log.trims[:6]] == [0, 5, 8, 11, 14, 17]


def test_first_calibration_ends_at_cal_done():
    log = seqlog.read(CASE)
    trims = log.first_trims
    assert len(trims) == 25
    last = trims[-1]
    assert (last.cycle, last.trim_os, last.trim_ml, last.trim_hm) == (91, 27, 18, 15)
    assert (last.trim_os, last.trim_ml, last.trim_hm) == (log.trim_os, log.trim_ml, log.trim_hm)


def test_trim_missing_field_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASE.read_text().replace("cycle=8 os=24 ml=16 hm=16", "cycle=8 os=24 ml=16"))
    with pytest.raises(KeyError):
        seqlog.read(path)


def test_unknown_record_still_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASE.read_text().replace("trim t_ns=656.250", "trims t_ns=656.250"))
    with pytest.raises(RuntimeError, match="unknown record 'trims'"):
        seqlog.read(path)
