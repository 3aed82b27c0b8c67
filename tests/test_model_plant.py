"""Reference-cycle plant: counts, signs, lock and the PFD's flags."""

import pytest

from cadfrac.model import calibration as cal
from cadfrac.model.params import LoopParams
from cadfrac.model.plant import Drive, Plant


def counting(band=3, tap=15):
    p, ext = cal.mmd_word(31)
    return Drive(p=p, ext=ext, band=band, vtap=tap, preset=1, ladder_en=1, vco_en=1, div_en=1)


def test_divide_by_31_count_matches_the_curve():
    params = LoopParams.nominal()
    plant = Plant(params)
    drive = counting()
    levels = [plant.step(drive).div_toggle for _ in range(1100)]
    edges = sum(a != b for a, b in zip(levels[50:], levels[51:]))
    expected = params.frequency(params.taps[15], 3) * 1050 / cal.FREF / 31
    assert abs(edges - expected) <= 1


def test_higher_band_counts_more():
    plant_low, plant_high = Plant(LoopParams.nominal()), Plant(LoopParams.nominal())
    low = [plant_low.step(counting(band=2)).div_toggle for _ in range(300)]
    high = [plant_high.step(counting(band=5)).div_toggle for _ in range(300)]
    changes = lambda levels: sum(a != b for a, b in zip(levels, levels[1:]))
    assert changes(high) > 1.3 * changes(low)


def closed_loop(params, nint, frac, code_offset=0, offset_from=0, cycles=600, gain=None, result=None):
    result = result or cal.calibrate(params, nint, frac)
    plant = Plant(params)
    model = cal.Accumulator(nint, frac, gain=result.gain if gain is None else gain)
    base = dict(band=result.band, trim=result.trim, span=result.span,
                vtap=result.tap, vco_en=1)
    for _ in range(25):
        plant.step(Drive(preset=1, ladder_en=1, **base))
    sense = None
    for k in range(cycles):
        model.edge(sense.early if sense else 0)
        p, ext = cal.mmd_word(model.ratio)
        closed = int(k >= 2)
        code = min(255, max(0, model.code + (code_offset if k >= offset_from else 0)))
        sense = plant.step(Drive(p=p, ext=ext, code=code, cp_en=closed, pfd_en=closed, div_en=1,
                                 preset=1 - closed, ladder_en=1 - closed, **base))
    return plant, result


def test_fractional_channel_locks_with_the_residue_cancelled():
    params = LoopParams.nominal()
    plant, result = closed_loop(params, 12, 24248)
    errors = [error for _, error in plant.errors[-100:]]
    assert max(errors) - min(errors) < 15e-12
    assert plant.inwin == 1
    frequency = cal.frequency_of(12, 24248)
    assert params.frequency(plant.vctrl, result.band) == pytest.approx(frequency, rel=1e-4)


def test_gain_error_shows_as_residue_pattern():
    # a DTC code 10 % short leaves about a tenth of a VCO period p-p
    params = LoopParams.nominal()
    result = cal.calibrate(params, 12, 24248)
    params.dtc_lsb = [lsb * 0.9 for lsb in params.dtc_lsb]
    plant, _ = closed_loop(params, 12, 24248, result=result)
    errors = [error for _, error in plant.errors[-100:]]
    period = 1 / cal.frequency_of(12, 24248)
    assert max(errors) - min(errors) == pytest.approx(0.1 * period * 0.97, rel=0.2)


@pytest.mark.parametrize("codes", [20, -20])
def test_phase_error_sign_follows_the_dtc(codes):
    # more delay on the reference makes fb early: a negative error, and early reads 0
    params = LoopParams.nominal()
    plant, result = closed_loop(params, 16, 0, code_offset=codes, offset_from=300, cycles=301)
    error = plant.errors[-1][1]
    assert error == pytest.approx(-codes * params.lsb(result.span), abs=3e-12)
    assert plant.early == int(codes < 0)


def test_pump_polarity():
    # fb late (positive error) must lower vctrl, which speeds the ring up
    params = LoopParams.nominal()
    late, _ = closed_loop(params, 16, 0, code_offset=-30, offset_from=300, cycles=302)
    early, _ = closed_loop(params, 16, 0, code_offset=30, offset_from=300, cycles=302)
    assert late.errors[-2][1] > 0 > early.errors[-2][1]
    assert early.vctrl - late.vctrl > 1e-3


def test_static_offset_moves_only_early():
    params = LoopParams.nominal()
    params.detector_offset = 7e-12
    plant, _ = closed_loop(params, 13, 0, cycles=400)
    errors = [error for _, error in plant.errors[-50:]]
    assert max(abs(error) for error in errors) < 3e-12
    assert plant.early == 0


def test_stopped_divider_clears_inwin_and_stale_flags_hold():
    params = LoopParams.nominal()
    plant, result = closed_loop(params, 13, 0, cycles=300)
    assert plant.inwin == 1
    plant.stop_divider()
    drive = plant.drive
    assert plant.step(drive).inwin == 0
    # with the PFD held, the flags keep their last value
    plant2, _ = closed_loop(params, 13, 0, cycles=300)
    held = Drive(**{**plant2.drive.__dict__, "pfd_en": 0, "cp_en": 0})
    assert all(plant2.step(held).inwin == 1 for _ in range(5))


def test_preset_without_ladder_is_counted():
    plant = Plant(LoopParams.nominal())
    plant.step(Drive(preset=1, ladder_en=0))
    assert plant.preset_faults == 1


@pytest.mark.parametrize("field, value", [("band", 8), ("vtap", 32), ("code", 256), ("span", -1)])
def test_codes_out_of_range_fail(field, value):
    plant = Plant(LoopParams.nominal())
    with pytest.raises(ValueError):
        plant.step(Drive(**{field: value}))


@pytest.mark.parametrize("nint, frac", [(12, 24248), (14, 0), (15, 49152)])
def test_held_word_restarts_the_divider_in_phase(nint, frac):
    # with vctrl at the lock voltage, a divider restarted from the held word starts in phase
    params = LoopParams.nominal()
    result = cal.calibrate(params, nint, frac)
    voltage = cal.lock_voltage(params, result.band, cal.frequency_of(nint, frac))
    params.taps[result.tap] = voltage
    gain = cal.ideal_gain(1 / cal.frequency_of(nint, frac), params.lsb(result.span))
    plant = Plant(params)
    model = cal.Accumulator(nint, frac, gain=gain)
    base = dict(band=result.band, trim=result.trim, span=result.span, vtap=result.tap, vco_en=1)
    # as in the logic, the accumulator runs one edge after div_en rises
    for k in range(8):
        model.edge(plant.early, run=k >= 2)
        p, ext = cal.mmd_word(model.ratio)
        closed = int(k >= 3)
        plant.step(Drive(p=p, ext=ext, code=model.code, div_en=int(k >= 1), cp_en=closed, pfd_en=closed,
                         preset=1 - closed, ladder_en=1 - closed, **base))
    errors = [error for _, error in plant.errors]
    assert len(errors) >= 4
    assert max(abs(error) for error in errors) < 6e-12


def locked_errors(params, nint, frac, cycles=500):
    """(phase error, toggle state through the division that fb ended) of every decision after the first 300
    cycles of a closed loop."""
    result = cal.calibrate(params, nint, frac)
    plant = Plant(params)
    model = cal.Accumulator(nint, frac, gain=result.gain)
    base = dict(band=result.band, trim=result.trim, span=result.span, vtap=result.tap, vco_en=1)
    for _ in range(25):
        plant.step(Drive(preset=1, ladder_en=1, **base))
    sense, found = None, []
    for k in range(cycles):
        model.edge(sense.early if sense else 0)
        p, ext = cal.mmd_word(model.ratio)
        closed = int(k >= 2)
        sense = plant.step(Drive(p=p, ext=ext, code=model.code, cp_en=closed, pfd_en=closed, div_en=1,
                                 preset=1 - closed, ladder_en=1 - closed, **base))
        if k >= 300 and plant.error is not None:
            found.append((plant.error, 1 - sense.div_toggle))
    return found


@pytest.mark.parametrize("split", [8e-12, -8e-12, 0.0])
def test_toggle_split_shows_at_half_the_reference_rate(split):
    params = LoopParams.nominal()
    params.fb_toggle_split = split
    found = locked_errors(params, 16, 0)
    assert len(found) > 150
    high = [error for error, state in found if state == 1]
    low = [error for error, state in found if state == 0]
    assert sum(high) / len(high) - sum(low) / len(low) == pytest.approx(split, abs=0.4e-12)
    # consecutive errors step by the split, one way and then the other
    steps = [later - earlier for (earlier, _), (later, _) in zip(found, found[1:])]
    assert max(abs(abs(step) - abs(split)) for step in steps) < 0.5e-12


def test_toggle_split_rides_on_the_fractional_residue():
    params = LoopParams.nominal()
    params.fb_toggle_split = 6e-12
    found = locked_errors(params, 12, 24248)
    high = [error for error, state in found if state == 1]
    low = [error for error, state in found if state == 0]
    assert sum(high) / len(high) - sum(low) / len(low) == pytest.approx(6e-12, abs=1.5e-12)
