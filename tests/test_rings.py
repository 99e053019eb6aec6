import pytest

from cases import ring_layouts
from tabcell.checks import rings
from tabcell.checks.rings import RingCheckError


def run(tmp_path, *arguments, **options):
    path = ring_layouts.write(tmp_path / "case.gds", *arguments, **options)
    return rings.check(path)


def test_closed_ring_passes(tmp_path):
    checked, failures = run(tmp_path, 1, [0])
    assert (checked, failures) == (1, [])


def test_ring_with_a_gap_of_one_contact_fails(tmp_path):
    checked, failures = run(tmp_path, 1, [0], gap=True)
    assert len(failures) == 1 and "case_pair0" in failures[0]


def test_ring_around_one_of_two_pairs_fails(tmp_path):
    checked, failures = run(tmp_path, 2, [0])
    assert checked == 2
    assert len(failures) == 1 and "case_pair1" in failures[0]


@pytest.mark.parametrize("ringed, missing", [([0, 1], None), ([1], "case_pair0"), ([0], "case_pair1")])
def test_failing_pair_is_named_in_either_order(tmp_path, ringed, missing):
    checked, failures = run(tmp_path, 2, ringed)
    if missing is None:
        assert failures == []
    else:
        assert len(failures) == 1 and missing in failures[0]


def test_both_rings_drawn_in_reverse_order_pass(tmp_path):
    assert run(tmp_path, 2, [1, 0]) == (2, [])


def test_no_ring_fails(tmp_path):
    checked, failures = run(tmp_path, 1, [])
    assert len(failures) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RingCheckError, match="can't read"):
        rings.check(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout")
    with pytest.raises(RingCheckError, match="can't read"):
        rings.check(path)


def test_layout_without_pairs_fails(tmp_path):
    with pytest.raises(RingCheckError, match="nothing was checked"):
        run(tmp_path, 0, [])


def test_command_exits_non_zero_on_a_failure(tmp_path, capsys):
    path = ring_layouts.write(tmp_path / "case.gds", 2, [0])
    assert rings.main([str(path)]) == 1
    assert "case_pair1" in capsys.readouterr().out
