import math

import numpy as np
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


# LOCK

def test_lock_found_where_the_phase_settles():
    phase = np.concatenate([(np.arange(200) * 0.013) % 1 - 0.5, np.full(300, 0.02)])
    assert codes.lock_index(phase, window=16, tolerance=0.1, hold=64) == pytest.approx(200, abs=16)


def test_lock_allows_a_static_offset_with_jitter():
    jitter = np.where(np.arange(400) % 3 == 0, 0.08, -0.04)
    assert codes.lock_index(-0.17 + jitter, window=16, tolerance=0.1, hold=64) == 15


def test_slipping_clock_never_locks_although_its_mean_passes_zero():
    phase = (np.arange(600) * 0.013) % 1 - 0.5
    assert codes.lock_index(phase, window=16, tolerance=0.15, hold=64) is None


def test_lock_skips_bits_without_transitions():
    phase = np.full(400, np.nan)
    phase[::2] = 0.01
    phase[:100:2] = (np.arange(50) * 0.05) % 1 - 0.5
    assert codes.lock_index(phase, window=8, tolerance=0.1, hold=64) == pytest.approx(100, abs=16)


def test_lock_needs_the_whole_hold():
    slipping = (np.arange(50) * 0.05) % 1 - 0.5
    phase = np.concatenate([slipping, np.full(40, 0.0), slipping])
    assert codes.lock_index(phase, window=4, tolerance=0.1, hold=40) == 50
    assert codes.lock_index(phase, window=4, tolerance=0.1, hold=64) is None


def test_lock_refuses_a_window_of_one():
    with pytest.raises(ValueError):
        codes.lock_index([0.0] * 100, window=1, tolerance=0.1, hold=8)


@pytest.mark.parametrize("phase", [[], [[0.1, 0.2]]])
def test_lock_refuses_garbled_input(phase):
    with pytest.raises(ValueError):
        codes.lock_index(phase, window=4, tolerance=0.1, hold=8)


def test_lock_refuses_a_zero_tolerance():
    with pytest.raises(ValueError):
        codes.lock_index([0.0] * 100, window=4, tolerance=0.0, hold=8)
