import numpy as np
import pytest

from athwart import measure, prbs

UI = 62.5e-12


# CROSSINGS AND SAMPLES


def triangle():
    return np.array([0.0, 1, 2, 3, 4]), np.array([-1.0, 1, -1, 1, -1])


def test_crossings_both_directions():
    t, v = triangle()
    assert np.allclose(measure.crossings(t, v), [0.5, 1.5, 2.5, 3.5])
    assert np.allclose(measure.crossings(t, v, direction=1), [0.5, 2.5])
    assert np.allclose(measure.crossings(t, v, direction=-1), [1.5, 3.5])


def test_crossings_at_a_level():
    t, v = triangle()
    assert np.allclose(measure.crossings(t, v, 0.5, 1), [0.75, 2.75])
    assert np.allclose(measure.crossings(t, v, 0.5, -1), [1.25, 3.25])
    assert np.allclose(measure.crossings(t, -v, 0.5, 1), [1.75, 3.75])


def test_crossings_on_uneven_steps():
    assert np.allclose(measure.crossings([0.0, 0.1, 1.0], [-1.0, -0.5, 0.4]), [0.6])
    assert measure.crossings([0.0, 1.0], [0.1, 0.2]).size == 0


def test_sample_interpolates():
    assert np.allclose(measure.sample([0, 1, 2], [0, 10, 0], [0.25, 1.5, 2.0]), [2.5, 5.0, 0.0])


@pytest.mark.parametrize("t, v", [([], []), ([0, 1], [0]), ([0, np.nan], [0, 1]), ([0, 1], [0, np.inf]), ([1, 0], [0, 1]), ([[0, 1]], [[0, 1]])])
def test_bad_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v)
    with pytest.raises(ValueError):
        measure.sample(t, v, [0.5])


def test_bad_direction_and_times_raise():
    t, v = triangle()
    with pytest.raises(ValueError):
        measure.crossings(t, v, direction=2)
    for times in ([], [5.0], [-0.1], [np.nan]):
        with pytest.raises(ValueError):
            measure.sample(t, v, times)


# ALIGNMENT


def test_best_alignment_finds_the_shift():
    sent = prbs.sequence(7, 600)
    received = sent[37:337].copy()
    assert measure.best_alignment(received, sent, 100) == (0, 37, 300)
    received[[3, 50, 299]] ^= 1
    assert measure.best_alignment(received, sent, 100) == (3, 37, 300)


def test_best_alignment_polarity():
    sent = prbs.sequence(31, 800, seed=99)
    received = 1 - sent[12:512]
    errors, k, compared = measure.best_alignment(received, sent, 50)
    assert errors > 150 and compared == 500
    assert measure.best_alignment(received, sent, 50, allow_inversion=True) == (0, 12, 500)
    assert measure.alignment(received, sent, 50, allow_inversion=True) == (0, 12, 500, True)
    assert measure.alignment(1 - received, sent, 50, allow_inversion=True) == (0, 12, 500, False)


def test_best_alignment_bad_input_raises():
    sent = prbs.sequence(7, 300)
    with pytest.raises(ValueError):
        measure.best_alignment([], sent, 10)
    with pytest.raises(ValueError):
        measure.best_alignment(sent[:100], sent[:105], 10)
    with pytest.raises(ValueError):
        measure.best_alignment([0, 2, 1], sent, 10)
    with pytest.raises(ValueError):
        measure.best_alignment(sent[:100], sent, -1)


def test_compare_streams_half_rate():
    sent = prbs.sequence(7, 1000)
    even, odd = sent[5::2][:300].copy(), sent[6::2][:300].copy()
    assert measure.compare_streams([even, odd], sent, 2, 40) == (0, 600, [5, 6])
    assert measure.compare_streams([odd, even], sent, 2, 40) == (0, 600, [6, 5])
    odd[[10, 20]] ^= 1
    even[7] ^= 1
    assert measure.compare_streams([even, odd], sent, 2, 40) == (3, 600, [5, 6])


def test_compare_streams_four_ways():
    sent = prbs.sequence(31, 2000, seed=7)
    streams = [sent[k::4][:200] for k in (10, 11, 12, 13)]
    assert measure.compare_streams(streams, sent, 4, 60) == (0, 800, [10, 11, 12, 13])


def test_compare_streams_counted_twice_raises():
    sent = prbs.sequence(7, 1000)
    with pytest.raises(ValueError, match="twice"):
        measure.compare_streams([sent[5::2][:300], sent[7::2][:300]], sent, 2, 40)
    with pytest.raises(ValueError):
        measure.compare_streams([sent[5::2][:300]] * 3, sent, 2, 40)
    with pytest.raises(ValueError):
        measure.compare_streams([], sent, 2, 40)
    with pytest.raises(ValueError):
        measure.compare_streams([sent[5::2][:300], []], sent, 2, 40)
    with pytest.raises(ValueError):
        measure.compare_streams([sent[5::2][:300]], sent[:400], 2, 40)


# EYE


def nrz(bits, amplitude=0.2, edges=None, rise=0.2, post=0.0):
    """A waveform of bits with linear edges centred on the bit boundaries (shifted by edges, in UI)."""
    bits = np.asarray(bits)
    edges = np.zeros(bits.size) if edges is None else np.asarray(edges)
    levels = amplitude * (2.0 * bits - 1) + post * (2.0 * np.roll(bits, 1) - 1)
    levels[0] = amplitude * (2.0 * bits[0] - 1)
    t, v = [0.0], [levels[0]]
    for j in range(1, bits.size):
        centre = j + edges[j]
        t += [centre - rise / 2, centre + rise / 2]
        v += [levels[j - 1], levels[j]]
    t.append(bits.size)
    v.append(levels[-1])
    instants = (np.arange(1, bits.size - 1) + 0.5) * UI
    return np.array(t) * UI, np.array(v), instants, bits[1:-1]


def test_eye_of_a_clean_wave():
    t, v, instants, bits = nrz(prbs.sequence(7, 200))
    height, width = measure.eye(t, v, instants, bits, UI)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert width == pytest.approx(1.0, abs=1e-9)


def test_eye_width_follows_moved_crossings():
    bits = np.array([0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0])
    edges = np.zeros(bits.size)
    edges[3] = -0.1
    t, v, instants, sampled = nrz(bits, edges=edges)
    assert measure.eye(t, v, instants, sampled, UI)[1] == pytest.approx(0.9, abs=1e-9)
    edges[7] = 0.05
    t, v, instants, sampled = nrz(bits, edges=edges)
    assert measure.eye(t, v, instants, sampled, UI)[1] == pytest.approx(0.85, abs=1e-9)
    edges[3] = 0.0
    t, v, instants, sampled = nrz(bits, edges=edges)
    assert measure.eye(t, v, instants, sampled, UI)[1] == pytest.approx(0.95, abs=1e-9)


def test_eye_width_with_sampling_off_centre():
    bits = prbs.sequence(7, 100)
    changes = np.nonzero(np.diff(bits))[0] + 1
    edges = np.zeros(100)
    edges[changes[3]], edges[changes[8]] = 0.1, -0.15
    t, v, instants, sampled = nrz(bits, edges=edges)
    assert measure.eye(t, v, instants - 0.2 * UI, sampled, UI)[1] == pytest.approx(0.75, abs=1e-9)
    assert measure.eye(t, v, instants + 0.2 * UI, sampled, UI)[1] == pytest.approx(0.75, abs=1e-9)


def test_eye_height_with_known_isi():
    bits = prbs.sequence(7, 200)
    t, v, instants, sampled = nrz(bits, post=0.05)
    assert measure.eye(t, v, instants, sampled, UI)[0] == pytest.approx(0.3, abs=1e-9)
    t, v, instants, sampled = nrz(bits, post=0.25)
    assert measure.eye(t, v, instants, sampled, UI)[0] == pytest.approx(-0.1, abs=1e-9)


def test_eye_height_sign_follows_the_bits():
    t, v, instants, bits = nrz(prbs.sequence(7, 200))
    assert measure.eye(t, -v, instants, bits, UI)[0] == pytest.approx(-0.4, abs=1e-9)
    assert measure.eye(t, v + 0.05, instants, bits, UI)[0] == pytest.approx(0.4, abs=1e-9)


def test_eye_bad_input_raises():
    t, v, instants, bits = nrz(prbs.sequence(7, 50))
    with pytest.raises(ValueError):
        measure.eye(t, v, instants, np.ones(bits.size), UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, instants, bits[:-1], UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, instants + 10 * UI, bits, UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, instants, bits, 0)
    with pytest.raises(ValueError):
        measure.eye(t, v, instants[::-1], bits, UI)
    with pytest.raises(ValueError):
        measure.eye(t, np.abs(v) + 0.1, instants, bits, UI)
    with pytest.raises(ValueError):
        measure.eye([], [], instants, bits, UI)


# EDGE SAMPLES


def edge_samples(sent, k, stride, count, offset):
    """Edge samples as a decimator delivers them, those at transitions set to the slot's parity."""
    place = k + stride * np.arange(count) + offset * (np.arange(count) % 2)
    first, second = sent[place], sent[place + 1]
    return np.where(first == second, first, np.arange(count) % 2).astype(np.uint8), first == second


@pytest.mark.parametrize("offset", [1, -1])
def test_edge_place_of_both_slot_parities(offset):
    sent = prbs.sequence(7, 3000)
    edge, equal = edge_samples(sent, 9, 16, 150, offset)
    assert measure.edge_alignment(edge, sent, 16, 60) == (0, 150, int(equal.sum()), 9, offset)


def test_edge_place_found_after_a_shift():
    sent = prbs.sequence(31, 4000, seed=5)
    edge, equal = edge_samples(sent, 37, 16, 200, -1)
    assert measure.edge_alignment(edge, sent, 16, 60)[3:] == (37, -1)
    assert measure.edge_alignment(edge[1:], sent[16:], 16, 60)[3:] == (36, 1)


def test_edge_errors_counted_between_equal_bits_only():
    sent = prbs.sequence(31, 4000, seed=5)
    edge, equal = edge_samples(sent, 21, 16, 200, 1)
    edge[np.nonzero(~equal)[0][:5]] ^= 1
    assert measure.edge_alignment(edge, sent, 16, 60) == (0, 200, int(equal.sum()), 21, 1)
    edge[np.nonzero(equal)[0][:3]] ^= 1
    assert measure.edge_alignment(edge, sent, 16, 60) == (3, 200, int(equal.sum()), 21, 1)


def test_edge_samples_of_the_wrong_parity_fail():
    sent = prbs.sequence(7, 3000)
    edge, _ = edge_samples(sent, 9, 16, 150, 1)
    errors = measure.edge_alignment(edge, sent, 16, 60, alternation=(3,))[0]
    assert errors > 5


def test_edge_bad_input_raises():
    sent = prbs.sequence(7, 3000)
    edge, _ = edge_samples(sent, 9, 16, 150, 1)
    with pytest.raises(ValueError):
        measure.edge_alignment(edge, sent[:2000], 16, 60)
    with pytest.raises(ValueError):
        measure.edge_alignment([], sent, 16, 60)
    with pytest.raises(ValueError):
        measure.edge_alignment(edge * 3, sent, 16, 60)
    with pytest.raises(ValueError):
        measure.edge_alignment(edge, sent, 16, 60, alternation=())
    alternating = np.tile([0, 1], 1500).astype(np.uint8)
    with pytest.raises(ValueError):
        measure.edge_alignment(np.zeros(10, dtype=np.uint8), alternating, 16, 60, alternation=(0,))



# POWER


def test_average_power_on_uneven_steps():
    assert measure.average_power([0.0, 1, 3], [0.0, 2, 2], 1.5) == pytest.approx(2.5)
    assert measure.average_power([0.0, 1, 2], [1.0, 1, 1], [1.0, 2, 3]) == pytest.approx(2.0)
    assert measure.average_power([0.0, 1, 3], [0.0, -2, -2], 1.5) == pytest.approx(-2.5)
    assert measure.average_power([0.0, 1e-9], [0.02, 0.02], 2.5) == pytest.approx(0.05)


def test_average_power_bad_input_raises():
    for t, current, volts in (([], [], 1), ([0, 1], [1], 1), ([0, 0], [1, 1], 1), ([1, 0], [1, 1], 1),
                              ([0, 1], [1, np.nan], 1), ([0, 1], [1, 1], [1, 2, 3]), ([0, 1], [1, 1], np.inf)):
        with pytest.raises(ValueError):
            measure.average_power(t, current, volts)


def test_energy_per_bit():
    assert measure.energy_pj_per_bit(0.1104, 16e9) == pytest.approx(6.9)
    for power, rate in ((-0.1, 16e9), (0.1, 0), (0.1, -16e9), (np.nan, 16e9), (0.1, np.inf)):
        with pytest.raises(ValueError):
            measure.energy_pj_per_bit(power, rate)


def test_eye_opening_folds_crossings_on_the_instants():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0] * 4
    for shift, centre in ((0.3, 0.8), (0.7, 0.2)):
        edges = [shift + (0.05 if k % 3 else -0.05) for k in range(len(bits))]
        t, v, _, _ = nrz(bits, edges=edges, rise=0.02)
        instants = np.arange(1, len(bits) - 1) * UI
        width, middle = measure.eye_opening(t, v, instants, UI)
        assert width == pytest.approx(0.9, abs=0.02)
        assert middle == pytest.approx(centre, abs=0.02)


def test_eye_opening_needs_crossings():
    t = np.linspace(0, 10, 1001)
    with pytest.raises(ValueError):
        measure.eye_opening(t, np.full(t.size, 0.2), np.arange(1, 9, 1.0), 1.0)
    with pytest.raises(ValueError):
        measure.eye_opening(t, np.sin(t), np.arange(1, 9, 1.0), 0.0)


# AGREEMENT

def test_agreement_is_a_share_of_the_reference():
    assert measure.agreement_pct(0.33, 0.30) == pytest.approx(10.0)
    assert measure.agreement_pct(0.27, 0.30) == pytest.approx(10.0)
    assert measure.agreement_pct(0.30, 0.15) == pytest.approx(100.0)
    assert measure.agreement_pct(0.15, 0.30) == pytest.approx(50.0)


@pytest.mark.parametrize("modelled, reference", [(0.1, 0.0), (0.1, -0.02), (float("nan"), 0.1), (0.1, float("inf"))])
def test_agreement_refuses_a_shut_or_garbled_reference(modelled, reference):
    with pytest.raises(ValueError):
        measure.agreement_pct(modelled, reference)
