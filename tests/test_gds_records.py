import pytest

from cases import gds_streams as cases
from checks.gds_records import RecordError, check_file, walk


def test_well_formed_stream_passes():
    names = [name for _, name, _ in walk(cases.stream())]
    assert names[0] == "HEADER" and names[-1] == "ENDLIB"


def test_record_of_length_4_passes_and_2_fails():
    assert any(name == "ENDEL" and not payload for _, name, payload in walk(cases.stream()))
    broken = cases.stream().replace(cases.record(0x11, 0), b"\x00\x02\x11\x00", 1)
    with pytest.raises(RecordError, match="below 4"):
        walk(broken)


def test_odd_record_length_fails():
    with pytest.raises(RecordError, match="odd record length 11"):
        walk(cases.odd_name_without_pad("eph_tap"))


def test_even_name_needs_no_pad():
    walk(cases.stream(name="eph_inv_x1"))


def test_string_with_two_pad_bytes_fails():
    data = cases.stream(name="abc").replace(cases.text(0x06, "abc"), cases.record(0x06, 6, b"abc\0\0\0"))
    with pytest.raises(RecordError, match="padded with one NUL"):
        walk(data)


def test_xy_one_word_past_a_multiple_of_8_fails():
    walk(cases.boundary_with(cases.SQUARE))
    with pytest.raises(RecordError, match="no multiple of 8"):
        walk(cases.boundary_with(cases.SQUARE + b"\0\0\0\0"))


def test_boundary_of_four_points_passes_and_three_fails():
    walk(cases.boundary_with(cases.TRIANGLE))
    with pytest.raises(RecordError, match="fewer than 4"):
        walk(cases.boundary_with(cases.points((0, 0), (100, 0), (0, 0))))


def test_open_boundary_fails():
    with pytest.raises(RecordError, match="not closed"):
        walk(cases.boundary_with(cases.points((0, 0), (100, 0), (100, 100), (0, 100), (0, 5))))


def test_wrong_data_type_fails():
    with pytest.raises(RecordError, match="data type"):
        walk(cases.stream().replace(cases.record(0x0D, 2, b"\0\1"), cases.record(0x0D, 3, b"\0\1"), 1))


def test_nul_padding_after_endlib_passes_and_one_other_byte_fails():
    walk(cases.stream(tail=bytes(2048)))
    with pytest.raises(RecordError, match="not all NUL"):
        walk(cases.stream(tail=bytes(10) + b"\x01"))


def test_truncated_stream_fails():
    data = cases.stream()
    for cut in (len(data) - 2, len(data) // 2, 3):
        with pytest.raises(RecordError):
            walk(data[:cut])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such GDS file"):
        check_file(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDSII stream at all")
    with pytest.raises(RecordError):
        check_file(path)
