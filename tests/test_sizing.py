"""Tests of tempbridge.sizing on a tiny hand-written gm/ID table (tests/cases/gmid_tiny.csv)."""

from pathlib import Path

import pytest

from tempbridge.sizing import TableError, load_table, size

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tiny():
    return load_table(CASES / "gmid_tiny.csv")


def test_known_table_point(tiny):
    # L = 1 um, gm/ID = 16 is the row VGS 0.7 V: ID/W 0.1 uA/um, gm/gds 800, ft 100 MHz
    s = size(tiny, 16.0, 1.0, id_a=10e-6)
    assert s.id_per_w == pytest.approx(1e-7)
    assert s.w_um == pytest.approx(100.0)
    assert s.gm_s == pytest.approx(160e-6)
    assert s.gds_s == pytest.approx(160e-6 / 800)
    assert s.ft_hz == pytest.approx(1e8)
    assert s.vgs_v == pytest.approx(0.7)


def test_interpolates_between_rows(tiny):
    # halfway between gm/ID 16 (VGS 0.7) and 8 (VGS 0.9): VGS 0.8, ID/W halfway 0.1 .. 1 uA/um
    s = size(tiny, 12.0, 1.0, id_a=1e-6)
    assert s.vgs_v == pytest.approx(0.8)
    assert s.id_per_w == pytest.approx(0.55e-6)


def test_weak_inversion_branch_is_not_used(tiny):
    # gm/ID 22 lies between VGS 0.5 (24) and 0.7 (16) on the falling branch, never on 0.3..0.5
    s = size(tiny, 22.0, 1.0, id_a=1e-6)
    assert 0.5 < s.vgs_v < 0.7


def test_double_current_doubles_width(tiny):
    a = size(tiny, 16.0, 1.0, id_a=5e-6)
    b = size(tiny, 16.0, 1.0, id_a=10e-6)
    assert b.w_um == pytest.approx(2 * a.w_um)
    assert b.gm_s == pytest.approx(2 * a.gm_s)
    # and the other way round: half the current, half the width
    assert a.w_um == pytest.approx(b.w_um / 2)


def test_length_changes_the_answer(tiny):
    # L = 2 um at gm/ID 18 is VGS 0.7, 0.05 uA/um: twice the width of L = 1 um at gm/ID 16
    assert size(tiny, 18.0, 2.0, id_a=10e-6).w_um == pytest.approx(200.0)


def test_gm_given_instead_of_id(tiny):
    s = size(tiny, 16.0, 1.0, gm_s=160e-6)
    assert s.id_a == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        size(tiny, 16.0, 1.0, id_a=1e-6, gm_s=1e-5)
    with pytest.raises(ValueError):
        size(tiny, 16.0, 1.0)


def test_outside_the_table_fails(tiny):
    with pytest.raises(TableError):
        size(tiny, 40.0, 1.0, id_a=1e-6)
    with pytest.raises(TableError):
        size(tiny, 16.0, 0.5, id_a=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        load_table(tmp_path / "none.csv")


def test_garbled_table_fails():
    with pytest.raises(TableError):
        load_table(CASES / "gmid_garbled.csv")


def test_wrong_header_fails(tmp_path):
    p = tmp_path / "bad.csv"
    p.write_text("L,VGS,ID\n1,0.5,1e-6\n")
    with pytest.raises(TableError):
        load_table(p)


def test_empty_table_fails(tmp_path):
    p = tmp_path / "empty.csv"
    p.write_text("L_um,VGS_V,ID_per_W_A_per_um,gm_over_ID_per_V,gm_over_gds,ft_Hz\n")
    with pytest.raises(TableError):
        load_table(p)
