import pytest

from athwart import codes


# CODE BITS

def test_signed_codes_are_twos_complement():
    assert codes.bits_of(-1, 6, signed=True) == [1, 1, 1, 1, 1, 1]
    assert codes.bits_of(-32, 6, signed=True) == [1, 0, 0, 0, 0, 0]
    assert codes.bits_of(31, 6, signed=True) == [0, 1, 1, 1, 1, 1]
    assert codes.bits_of(-8, 6, signed=True) == [1, 1, 1, 0, 0, 0]


def test_unsigned_codes_put_the_top_bit_first():
    assert codes.bits_of(1, 5) == [0, 0, 0, 0, 1]
    assert codes.bits_of(16, 5) == [1, 0, 0, 0, 0]
    assert codes.bits_of(200, 8) == [1, 1, 0, 0, 1, 0, 0, 0]


@pytest.mark.parametrize("code, width, signed", [(32, 6, True), (-33, 6, True), (-1, 5, False), (32, 5, False), (0, 0, False)])
def test_codes_out_of_range_fail(code, width, signed):
    with pytest.raises(ValueError):
        codes.bits_of(code, width, signed)


def test_sources_drive_each_pin_from_the_top_bit():
    lines = codes.sources("os", -8, 6, "vdd", "gnd_die", signed=True).split("\n")
    assert lines[0] == "vos5 os5 gnd_die {vdd}"
    assert lines[2] == "vos3 os3 gnd_die {vdd}"
    assert lines[3] == "vos2 os2 gnd_die 0"
    assert lines[5] == "vos0 os0 gnd_die 0"
