import pytest

from measure import threshold
from measure.waveform import MeasureError


def test_trim_levels_bits_and_sign():
    assert threshold.trim_levels(0, 1.2) == [0, 0, 0, 0, 0, 0]
    assert threshold.trim_levels(5, 1.2) == [1.2, 0, 1.2, 0, 0, 1.2]
    assert threshold.trim_levels(-5, 1.2) == [1.2, 0, 1.2, 0, 0, 0]
    assert threshold.trim_levels(31, 1.0) == [1.0] * 6
    assert threshold.trim_levels(-16, 1.0) == [0, 0, 0, 0, 1.0, 0]


@pytest.mark.parametrize("code", [32, -32, 2.5])
def test_trim_code_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        threshold.trim_levels(code, 1.2)


def test_code_tags_differ_by_sign():
    assert threshold.code_tag(3) != threshold.code_tag(-3)
    assert threshold.code_tag(0) == "trip_p0"


def test_trip_search_resets_then_ramps_down_from_above():
    lines = threshold.trip_search(-7, 1.2, "$baseline")
    assert "let top = $baseline + 0.08" in lines
    assert "let bottom = $baseline - 0.1" in lines
    steps = lines.splitlines()
    ramp = [line for line in steps if line.startswith("alter @vthreshold[pwl]")][0]
    assert ramp.split("[")[2].split() == ["0", "$ramp_top", "0.5u", "$ramp_top", "18.5u", "$ramp_bottom",
                                          "1", "$ramp_bottom", "]"]
    # the reset comes before the trim code is set, because a reset undoes every alter
    assert steps.index("reset") < steps.index("alter vtrim_sign dc = 0")
    assert "fall=1" in lines and "trip_m7" in lines and "=1.08" in lines


def test_count_hits(tmp_path):
    table = tmp_path / "hit"
    table.write_text("time v(out)\n0 0\n100e-9 0\n110e-9 1.2\n150e-9 1.2\n160e-9 0\n"
                     "170e-9 1.2\n180e-9 0\n700e-9 0\n")
    assert threshold.count_hits(str(tmp_path), "hit", 0.6, 100e-9, 700e-9) == 2
    assert threshold.count_hits(str(tmp_path), "hit", 0.6, 163e-9, 700e-9) == 1


def test_count_hits_with_out_high_at_start_fails(tmp_path):
    table = tmp_path / "hit"
    table.write_text("time v(out)\n0 1.2\n100e-9 1.2\n200e-9 0\n")
    with pytest.raises(MeasureError):
        threshold.count_hits(str(tmp_path), "hit", 0.6, 100e-9, 200e-9)


def test_run_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        threshold.run("threshold")


def dac(offset, lsb, bend=0.0):
    """Trip level of a DAC whose step shrinks by 'bend' of itself at full scale."""
    def trip(code):
        return offset - lsb * code * (1 - bend * abs(code) / threshold.FULL_CODE)
    return trip


def run_choice(trip, target):
    searched = []

    def search(codes):
        searched.append(list(codes))
        return {code: trip(code) for code in codes}

    measured = {code: trip(code) for code in (0, -threshold.PROBE_CODE, threshold.PROBE_CODE)}
    return threshold.choose_code(target, measured, search), searched


def test_linear_dac_gets_the_exact_code():
    trip = dac(0.400, 0.0008)
    (code, level, step), _ = run_choice(trip, 0.400 - 0.0008 * 11.2)
    assert code == 11
    assert level == pytest.approx(trip(11))
    assert step == pytest.approx(-0.0008)
    (code, _, _), _ = run_choice(trip, 0.400 + 0.0008 * 6.8)
    assert code == -7


def test_bent_dac_is_refined_past_the_first_guess():
    trip = dac(0.380, 0.0008, bend=0.4)
    target = trip(-24) + 0.0001
    (code, _, _), searched = run_choice(trip, target)
    assert code == -24
    assert len(searched) >= 2


def test_code_beyond_the_range_stops_at_full_scale():
    (code, _, _), _ = run_choice(dac(0.400, 0.0008), 0.400 - 0.0008 * 40)
    assert code == threshold.FULL_CODE


def test_dac_that_does_not_move_fails():
    with pytest.raises(MeasureError):
        run_choice(lambda code: 0.4, 0.41)


def test_missing_trip_fails():
    trip = dac(0.400, 0.0008)
    measured = {code: trip(code) for code in (0, -8, 8)}
    with pytest.raises(MeasureError):
        threshold.choose_code(0.39, measured, lambda codes: {})


def test_dac_that_folds_back_gives_its_closest_code():
    def trip(code):
        return 0.400 - 0.0008 * (code if code <= 9 else 18 - code)
    # the target lies beyond what the folded DAC reaches, and code 9 comes closest
    (code, _, _), _ = run_choice(trip, 0.400 - 0.0008 * 11)
    assert code == 9


def test_stopped_run_is_repeated_with_a_finer_step(monkeypatch, tmp_path):
    decks = []

    def fake_run(folder, name, text):
        decks.append((name, text))
        if len(decks) == 1:
            raise MeasureError("ngspice failed on search: timestep too small")

    monkeypatch.setattr(threshold, "run_deck", fake_run)
    threshold.simulate(str(tmp_path), "search", "tran 10n 18.6u 0 10n\n")
    assert [name for name, _ in decks] == ["search", "search_fine"]
    assert decks[1][1] == "tran 10n 18.6u 0 2n\n"


def test_run_that_stops_twice_fails(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        raise MeasureError("ngspice failed")

    monkeypatch.setattr(threshold, "run_deck", fake_run)
    with pytest.raises(MeasureError):
        threshold.simulate(str(tmp_path), "search", "tran 10n 18.6u 0 10n\n")


def write_hit(folder, name, csaout_cross, disc_fall, out_rise, currents=(0.3e-6, 0.1e-6, 0.05e-6)):
    """CSAOUT, DISC and OUT ramps around given times, with constant follower currents."""
    rows = []
    for step in range(0, 701):
        t = step * 1e-9
        csaout = 0.4 + 0.05 * min(max((t - csaout_cross) / 4e-9 + 0.5, 0), 1)
        disc = 1.2 * min(max((disc_fall - t) / 1e-9 + 0.9, 0), 1)
        out = 1.2 * min(max((t - out_rise) / 1e-9 + 0.5, 0), 1)
        rows.append(f"{t:.6e} {out} {csaout} {disc} " + " ".join(str(c) for c in currents))
    names = ["time", "v(out)", "v(xch.xpix.csaout)", "v(xch.xpix.disc)"] + [
        name for names in threshold.FOLLOWERS.values() for name in names]
    (folder / name).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_arrival_after_the_csaout_crossing(tmp_path):
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 119e-9)
    result = threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9)
    assert result["toa_1p5ke_ns"] == pytest.approx(9.0, abs=0.05)
    # the PMOS follower is the sum of its two fingers, whatever the sign ngspice gives them
    assert result["follower_n_ua"] == pytest.approx(0.3, abs=1e-6)
    assert result["follower_p_ua"] == pytest.approx(0.15, abs=1e-6)
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 125e-9, currents=(0.1e-6, -0.2e-6, -0.2e-6))
    result = threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9)
    assert result["toa_1p5ke_ns"] == pytest.approx(15.0, abs=0.05)
    assert result["follower_n_ua"] == pytest.approx(0.1, abs=1e-6)
    assert result["follower_p_ua"] == pytest.approx(0.4, abs=1e-6)


def test_arrival_without_an_out_edge_fails(tmp_path):
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 900e-9)
    with pytest.raises(MeasureError):
        threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9)


def test_arrival_with_a_missing_column_fails(tmp_path):
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 119e-9)
    text = (tmp_path / "hit").read_text().replace("v(xch.xpix.disc)", "v(disc)")
    (tmp_path / "hit").write_text(text)
    with pytest.raises(MeasureError):
        threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9)
