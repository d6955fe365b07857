import numpy as np
import pytest

from umarel import bitstream
from umarel.bitstream import BitstreamError


def test_known_file_reads_ones_as_plus_one(cases):
    bits, fs = bitstream.read(cases / "bitstream_known.txt")
    assert fs == 1.82e6
    assert bits.tolist() == [1, 1, -1, -1, 1, -1, 1, 1, 1, -1]


def test_round_trip(tmp_path):
    bits = np.where(np.random.default_rng(9).random(1000) > 0.5, 1, -1)
    path = tmp_path / "stream.txt"
    bitstream.write(path, bits, 1.82e6)
    read, fs = bitstream.read(path)
    assert fs == 1.82e6
    assert np.array_equal(read, bits)


def test_truncated_file_fails(cases):
    with pytest.raises(BitstreamError, match="truncated, the header states 70 samples but the file holds 68"):
        bitstream.read(cases / "bitstream_truncated.txt")


def test_garbled_file_fails_at_the_bad_character(cases):
    with pytest.raises(BitstreamError, match=r"line 2, column 6: character b'x' is not 0 or 1"):
        bitstream.read(cases / "bitstream_garbled.txt")


def test_bad_header_fails(cases):
    with pytest.raises(BitstreamError, match="bad header"):
        bitstream.read(cases / "bitstream_bad_header.txt")


def test_extra_samples_fail(cases):
    with pytest.raises(BitstreamError, match="more than the 8"):
        bitstream.read(cases / "bitstream_extra.txt")


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_bytes(b"")
    with pytest.raises(BitstreamError, match="empty file"):
        bitstream.read(empty)
    with pytest.raises(FileNotFoundError):
        bitstream.read(tmp_path / "missing.txt")


def test_header_without_samples_fails(tmp_path):
    path = tmp_path / "header_only.txt"
    path.write_text("umarel-bitstream samples=4 fs=1820000\n")
    with pytest.raises(BitstreamError, match="truncated"):
        bitstream.read(path)


def test_bitstream_error_is_a_value_error():
    assert issubclass(BitstreamError, ValueError)


def test_writer_refuses_values_other_than_plus_and_minus_one(tmp_path):
    with pytest.raises(ValueError, match="must be"):
        bitstream.write(tmp_path / "bad.txt", [1, 0, -1], 1.82e6)
