import pytest

from measure import threshold
from measure.waveform import MeasureError

# probes of a schematic netlist, as measure.devices names them
PROBES = {
    "branch_n": ["@n.xch.xpix.xdisc.xmn3.nsg13_lv_nmos[ids]"],
    "branch_p": ["@n.xch.xpix.xdisc.xmn4.nsg13_lv_nmos[ids]"],
    "follower_n": ["@n.xch.xpix.xdisc.xmn9.nsg13_lv_nmos[ids]"],
    "follower_p": ["@n.xch.xpix.xdisc.xmp10a.nsg13_lv_pmos[ids]", "@n.xch.xpix.xdisc.xmp10b.nsg13_lv_pmos[ids]"],
    "output_nmos": ["@n.xch.xpix.xdisc.xmn14.nsg13_lv_nmos[ids]"],
}
FOLLOWERS = {role: PROBES[role] for role in ("follower_n", "follower_p")}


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
    assert threshold.code_tag(3) == "p3"
    assert threshold.code_tag(-3) == "m3"
    assert threshold.code_tag(0) == "p0"


def test_ramp_times_follow_spans_and_rates():
    ramp = threshold.Ramp(0.6)
    ramp.hold(0.2e-6)
    ramp.move("$top")
    ramp.slope("$bottom", 0.12, 40e3)
    assert ramp.time == pytest.approx(0.2e-6 + 0.1e-6 + 3e-6)
    text = ramp.alter()
    assert text.startswith("alter @vthreshold[pwl] = [ 0u 0.600000 0.2u 0.600000 0.3u $top 3.3u $bottom")
    assert text.endswith("1 $bottom ]")


@pytest.mark.parametrize("span, rate", [(0, 10e3), (-0.01, 10e3), (0.01, 0)])
def test_ramp_without_span_or_rate_fails(span, rate):
    with pytest.raises(MeasureError):
        threshold.Ramp(0.6).slope(0.5, span, rate)


def stops(text):
    return [float(line.split(">")[1].strip().rstrip("u")) for line in text.splitlines()
            if line.startswith("stop when time >")]


def test_first_round_stops_in_order_and_releases_every_search():
    text = threshold.first_round(1.2, probes=PROBES)
    times = stops(text)
    assert times == sorted(times) and len(times) == 5
    for name in ("coarse", "p0", "p31", "m31"):
        assert f"meas tran released_{name} find v(xch.xpix.disc)" in text
    # +31 lowers the trip, so its window reaches below code 0, and -31 reaches above
    assert "let bottom_p31 = $trip_p0 - 0.12" in text and "let top_p31 = $trip_p0 + 0.01" in text
    assert "let top_m31 = $trip_p0 + 0.12" in text and "let bottom_m31 = $trip_p0 - 0.01" in text
    assert text.index("alter vtrim_sign dc = 1.2") < text.index("alter vtrim_sign dc = 0\n", text.index("top_m31"))
    assert "=1.080000 fall=1" not in text and "set upper_level" in text


def test_code_round_switches_codes_while_released():
    text = threshold.code_round(1.2, {5: (0.390, 0.004), 6: (0.389, 0.004)}, "trips.txt")
    lines = text.splitlines()
    ramp = [line for line in lines if line.startswith("alter @vthreshold[pwl]")][-1]
    assert stops(text) == [0.4, 2.9, 3.1, 5.6]
    # the run starts at code 0, and each code is set at a stop with VTH clear of its band
    assert lines.index("alter vtrim_sign dc = 0") < lines.index("tran 10n 5.7u 0 10n")
    first = lines.index("alter vtrim0 dc = 1.2")
    assert lines.index("stop when time > 0.4u") < first
    second = lines.index("alter vtrim1 dc = 1.2")
    assert lines.index("meas tran released_p5 find v(xch.xpix.disc) at=2.85u") < second
    assert lines.index("stop when time > 3.1u") < second
    # a fine approach of 12 mV at 10 mV/us, then on past the window at the coarse rate
    assert "0.6u 0.402000 2.2u 0.386000 2.7u 0.366000" in ramp
    assert "0.401000" in ramp and "0.385000" in ramp
    with pytest.raises(MeasureError):
        threshold.code_round(1.2, {}, "trips.txt")


def test_trip_is_taken_against_csaout_and_referred_to_the_baseline():
    lines = threshold.crossing("trip_m4", 1e-6, "trips.txt").splitlines()
    assert lines[0] == "let vth_over_csaout = v(vth) - v(xch.xpix.csaout)"
    assert lines[1].startswith("meas tran trip_m4_rel find vth_over_csaout when v(xch.xpix.disc)=$upper_level fall=1 td=1u")
    assert "let trip_m4 = trip_m4_rel + $baseline" in lines


def test_released_search_passes_and_a_fired_one_fails():
    threshold.check_released({"released_p0": 1.19, "released_m31": 1.1}, 1.2, ["p0", "m31"])
    with pytest.raises(MeasureError):
        threshold.check_released({"released_p0": 1.19, "released_m31": 0.02}, 1.2, ["p0", "m31"])
    with pytest.raises(MeasureError):
        threshold.check_released({"released_p0": 1.19}, 1.2, ["p0", "m31"])


def test_full_scale_step_and_a_dead_dac():
    assert threshold.full_scale_step({"coarse_p31": 0.370, "coarse_m31": 0.432}) == pytest.approx(-0.001)
    assert threshold.full_scale_step({"coarse_p31": 0.432, "coarse_m31": 0.370}) == pytest.approx(0.001)
    with pytest.raises(MeasureError):
        threshold.full_scale_step({"coarse_p31": 0.4, "coarse_m31": 0.4})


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


def model_of(trip):
    return threshold.dac_model({"coarse_p0": trip(0), "coarse_p31": trip(threshold.FULL_CODE),
                                "coarse_m31": trip(-threshold.FULL_CODE)})


def run_choice(trip, target, shift=None):
    searched = []

    def search(predictions):
        searched.append(dict(predictions))
        return {code: trip(code) for code in predictions}

    return threshold.choose_code(target, {0: trip(0)}, shift or model_of(trip), search), searched


def test_dac_model_has_a_step_for_each_sign():
    shift = threshold.dac_model({"coarse_p0": 0.40, "coarse_p31": 0.40 - 0.031 * 1.4, "coarse_m31": 0.40 + 0.031 * 0.9})
    assert shift(10) == pytest.approx(-0.014)
    assert shift(-10) == pytest.approx(0.009)
    assert shift(0) == 0
    with pytest.raises(MeasureError):
        threshold.dac_model({"coarse_p0": 0.40, "coarse_p31": 0.38, "coarse_m31": 0.39})


def test_linear_dac_gets_the_exact_code_in_one_round():
    trip = dac(0.400, 0.001)
    (code, level), searched = run_choice(trip, 0.400 - 0.001 * 11.2)
    assert code == 11 and level == pytest.approx(trip(11))
    assert len(searched) == 1 and sorted(searched[0]) == [11, 12]
    (code, _), _ = run_choice(trip, 0.400 + 0.001 * 6.8)
    assert code == -7


def test_rising_dac_gets_the_exact_code():
    trip = dac(0.400, -0.001)
    (code, _), _ = run_choice(trip, 0.400 + 0.001 * 4.4)
    assert code == 4
    (code, _), _ = run_choice(trip, 0.400 - 0.001 * 4.6)
    assert code == -5


def test_unequal_signs_are_predicted_from_their_own_step():
    def trip(code):
        return 0.400 - code * (0.0014 if code > 0 else 0.0009)
    (code, _), searched = run_choice(trip, 0.400 + 0.0009 * 27.3)
    assert code == -27 and len(searched) == 1
    (code, _), searched = run_choice(trip, 0.400 - 0.0014 * 20.6)
    assert code == 21 and len(searched) == 1


def test_bent_dac_is_refined_past_the_first_guess():
    trip = dac(0.380, 0.001, bend=0.4)
    target = trip(-24) + 0.0001
    (code, _), searched = run_choice(trip, target)
    assert code == -24
    assert len(searched) >= 2


def test_prediction_windows_grow_with_the_distance():
    trip = dac(0.400, 0.001)
    _, searched = run_choice(trip, 0.400 - 0.001 * 20.5)
    predicted, window = searched[0][20]
    assert predicted == pytest.approx(0.380)
    assert window == pytest.approx(threshold.FINE_WINDOW + threshold.FINE_WINDOW_PER_CODE * 0.020)


def test_code_beyond_the_range_stops_at_full_scale():
    (code, _), _ = run_choice(dac(0.400, 0.001), 0.400 - 0.001 * 40)
    assert code == threshold.FULL_CODE
    (code, _), _ = run_choice(dac(0.400, 0.001), 0.400 + 0.001 * 40)
    assert code == -threshold.FULL_CODE
    (code, _), _ = run_choice(dac(0.400, -0.001), 0.400 - 0.001 * 40)
    assert code == -threshold.FULL_CODE


def shift_of(lsb):
    return lambda code: -lsb * code


def test_bracket_codes_in_both_directions():
    assert threshold.bracket_codes(0.3955, {0: 0.400}, shift_of(0.001)) == [4, 5]
    assert threshold.bracket_codes(0.4045, {0: 0.400}, shift_of(-0.001)) == [4, 5]
    assert threshold.bracket_codes(0.4045, {0: 0.400}, shift_of(0.001)) == [-5, -4]
    assert threshold.bracket_codes(0.300, {0: 0.400}, shift_of(0.001)) == [30, 31]
    assert threshold.bracket_codes(0.500, {0: 0.400}, shift_of(0.001)) == [-31, -30]
    assert threshold.bracket_codes(0.300, {0: 0.400}, shift_of(-0.001)) == [-31, -30]


def test_settled_code_picks_the_closer_neighbour_in_either_order():
    assert threshold.settled_code(0.3953, {0: 0.4, 4: 0.3960, 5: 0.3950}, False) == 5
    assert threshold.settled_code(0.3957, {0: 0.4, 4: 0.3960, 5: 0.3950}, False) == 4
    assert threshold.settled_code(0.3957, {0: 0.4, 4: 0.3950, 5: 0.3960}, True) == 5
    assert threshold.settled_code(0.3940, {0: 0.4, 4: 0.3960, 5: 0.3950}, False) is None
    assert threshold.settled_code(0.3600, {0: 0.4, 31: 0.369}, False) == 31
    assert threshold.settled_code(0.3600, {0: 0.4, -31: 0.369}, True) == -31
    assert threshold.settled_code(0.3700, {0: 0.4, 31: 0.369}, False) is None


def test_non_monotonic_carry_gives_its_closest_code():
    # the carry into bit 4 steps back by 0.2 LSB, and the target falls into that gap
    def trip(code):
        return 0.400 - 0.001 * (code if code < 16 else code - 1.2)
    (code, level), _ = run_choice(trip, 0.400 - 0.001 * 14.9, shift=shift_of(0.001))
    assert code in (15, 16)
    assert abs(level - (0.400 - 0.0149)) <= 0.0004


def test_missing_trip_fails():
    with pytest.raises(MeasureError):
        threshold.choose_code(0.39, {0: 0.4}, shift_of(0.001), lambda predictions: {})


def test_trip_outside_its_window_is_searched_again():
    trip = dac(0.400, 0.001)
    calls = []

    def search(predictions):
        calls.append(dict(predictions))
        # code 11 trips 10 mV above its prediction, on the fast part of its first ramp
        return {code: trip(code) + (0.01 if code == 11 else 0) for code in predictions}

    code, level = threshold.choose_code(0.400 - 0.001 * 11.2, {0: 0.4}, shift_of(0.001), search)
    assert list(calls[1]) == [11]
    predicted, window = calls[1][11]
    assert predicted - window <= trip(11) + 0.01 <= predicted + window
    assert code == 12 and level == pytest.approx(trip(12))


def test_trip_that_stays_outside_its_window_fails():
    calls = []

    def search(predictions):
        calls.append(predictions)
        return {code: 0.300 - 0.1 * len(calls) for code in predictions}
    with pytest.raises(MeasureError):
        threshold.choose_code(0.390, {0: 0.4}, shift_of(0.001), search)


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


def test_run_that_stops_twice_gets_the_default_truncation_tolerance(monkeypatch, tmp_path):
    decks = []

    def fake_run(folder, name, text):
        decks.append((name, text))
        if len(decks) < 3:
            raise MeasureError(f"ngspice failed on {name}: timestep too small")

    monkeypatch.setattr(threshold, "run_deck", fake_run)
    threshold.simulate(str(tmp_path), "search", ".option trtol=1 rshunt=1e12\ntran 10n 18.6u 0 10n\n")
    assert [name for name, _ in decks] == ["search", "search_fine", "search_loose"]
    assert decks[2][1] == ".option rshunt=1e12\ntran 10n 18.6u 0 2n\n"


def test_run_that_stops_every_time_raises_the_last_solver_message(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        raise MeasureError(f"ngspice failed on {name}: timestep too small")

    monkeypatch.setattr(threshold, "run_deck", fake_run)
    with pytest.raises(MeasureError, match="search_loose: timestep too small"):
        threshold.simulate(str(tmp_path), "search", ".option trtol=1 rshunt=1e12\ntran 10n 18.6u 0 10n\n")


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
        name for names in FOLLOWERS.values() for name in names]
    (folder / name).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_arrival_after_the_csaout_crossing(tmp_path):
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 119e-9)
    result = threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9, FOLLOWERS)
    assert result["toa_1p5ke_ns"] == pytest.approx(9.0, abs=0.05)
    # the PMOS follower is the sum of its two fingers, whatever the sign ngspice gives them
    assert result["follower_n_ua"] == pytest.approx(0.3, abs=1e-6)
    assert result["follower_p_ua"] == pytest.approx(0.15, abs=1e-6)
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 125e-9, currents=(0.1e-6, -0.2e-6, -0.2e-6))
    result = threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9, FOLLOWERS)
    assert result["toa_1p5ke_ns"] == pytest.approx(15.0, abs=0.05)
    assert result["follower_n_ua"] == pytest.approx(0.1, abs=1e-6)
    assert result["follower_p_ua"] == pytest.approx(0.4, abs=1e-6)


def test_arrival_without_an_out_edge_fails(tmp_path):
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 900e-9)
    with pytest.raises(MeasureError):
        threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9, FOLLOWERS)


def test_arrival_with_a_missing_column_fails(tmp_path):
    write_hit(tmp_path, "hit", 110e-9, 117e-9, 119e-9)
    text = (tmp_path / "hit").read_text().replace("v(xch.xpix.disc)", "v(disc)")
    (tmp_path / "hit").write_text(text)
    with pytest.raises(MeasureError):
        threshold.arrival(str(tmp_path), "hit", 1.2, 0.425, 100e-9, FOLLOWERS)


def test_first_round_without_a_figure_fails(monkeypatch, tmp_path):
    def fake_simulate(folder, name, text):
        (tmp_path / "search.txt").write_text("supply_level 1.2\nbaseline 0.4\nvbl 0.39\n")

    monkeypatch.setattr(threshold, "simulate", fake_simulate)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(threshold, "deck", lambda body, control: control)
    with pytest.raises(MeasureError):
        threshold.operating_point(str(tmp_path), 1.2)


def test_garbled_listing_fails(monkeypatch, tmp_path):
    def fake_simulate(folder, name, text):
        (tmp_path / "search.txt").write_text("trip_p0 none\n")

    monkeypatch.setattr(threshold, "simulate", fake_simulate)
    monkeypatch.setattr(threshold, "deck", lambda body, control: control)
    with pytest.raises(MeasureError):
        threshold.operating_point(str(tmp_path), 1.2)


FIRST_ROUND = {"supply_level": 1.2, "baseline": 0.40, "vbl": 0.392, "reference_drop": 0.06,
               "replica_current": 1.6e-6, "gain": 23e-6, "gain_base": 0.4002, "trip_p0": 0.389, "coarse_p31": 0.37,
               "coarse_m31": 0.41, "coarse_p0": 0.388, "branch_p0": 1e-6, "branch_n0": 0.9e-6, "branch_p31": 1.2e-6,
               "branch_m31": 1.3e-6, "released_coarse": 1.2, "released_p0": 1.2, "released_p31": 1.2,
               "released_m31": 1.2}


def fake_first_round(monkeypatch, tmp_path, **changes):
    values = dict(FIRST_ROUND, **changes)

    def fake_simulate(folder, name, text):
        (tmp_path / "search.txt").write_text("".join(f"{key} {value}\n" for key, value in values.items()))

    monkeypatch.setattr(threshold, "simulate", fake_simulate)
    monkeypatch.setattr(threshold, "deck", lambda body, control: control)
    monkeypatch.setattr(threshold, "netlist_probes", lambda: PROBES)
    return threshold.operating_point(str(tmp_path), 1.2)


def test_first_round_reads_its_figures(monkeypatch, tmp_path):
    values = fake_first_round(monkeypatch, tmp_path)
    assert values["trip_p0"] == pytest.approx(0.389)
    assert threshold.full_scale_step(values) == pytest.approx(-0.04 / 62)


@pytest.mark.parametrize("baseline", [0.392 - 0.066, 0.392 + 0.031])
def test_baseline_far_from_vbl_fails(monkeypatch, tmp_path, baseline):
    with pytest.raises(MeasureError):
        fake_first_round(monkeypatch, tmp_path, baseline=baseline)


@pytest.mark.parametrize("gain_base", [0.9793, 0.4 - 0.0035])
def test_gain_hit_from_another_state_fails(monkeypatch, tmp_path, gain_base):
    with pytest.raises(MeasureError):
        fake_first_round(monkeypatch, tmp_path, gain_base=gain_base)


def test_search_that_stayed_fired_fails(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        fake_first_round(monkeypatch, tmp_path, released_p31=0.01)


def fake_release(monkeypatch, tmp_path, *texts):
    """Each run writes the next listing; the last one repeats."""
    decks = []

    def fake_simulate(folder, name, deck_text):
        decks.append(deck_text)
        (tmp_path / "release.txt").write_text(texts[min(len(decks), len(texts)) - 1])

    monkeypatch.setattr(threshold, "simulate", fake_simulate)
    monkeypatch.setattr(threshold, "deck", lambda body, control: control)
    return decks


def test_release_level_and_a_hit_that_still_fires(monkeypatch, tmp_path):
    decks = fake_release(monkeypatch, tmp_path,
                         "rest_csaout 0.4021\nfired_disc 0.01\nrelease_level 0.412\ntrial_peak 1.19\n")
    level, clear = threshold.release(str(tmp_path), 1.2, 3, 0.401, 25e-6, 0.402)
    assert level == pytest.approx(0.412)
    assert clear == 1
    # the trial sits 0.2 ke- of the 2 ke- gain above the measured release level, 5 mV here
    assert "let trial = release_level + 0.005\n" in decks[0]
    # the ramp fires below the trip and lets go above it, from a rest 0.2 V above the trip
    assert "0.396000" in decks[0] and "0.436000" in decks[0] and "0.601000" in decks[0]
    assert len(decks) == 1


def test_release_with_a_hit_that_stays_quiet(monkeypatch, tmp_path):
    fake_release(monkeypatch, tmp_path, "rest_csaout 0.402\nfired_disc 0.01\nrelease_level 0.42\ntrial_peak 0.02\n")
    assert threshold.release(str(tmp_path), 1.2, 0, 0.401, 25e-6, 0.402)[1] == 0


def test_release_in_another_state_is_run_again_from_the_other_rest(monkeypatch, tmp_path):
    decks = fake_release(monkeypatch, tmp_path, "rest_csaout 0.98\nfired_disc 0.0\n",
                         "rest_csaout 0.402\nfired_disc 0.01\nrelease_level 0.413\ntrial_peak 1.2\n")
    level, clear = threshold.release(str(tmp_path), 1.2, 0, 0.401, 25e-6, 0.402)
    assert len(decks) == 2 and level == pytest.approx(0.413) and clear == 1
    assert f"{threshold.QUIET_LEVEL:.6f}" in decks[1]


def test_release_in_another_state_at_both_rests_fails(monkeypatch, tmp_path):
    fake_release(monkeypatch, tmp_path, "rest_csaout 0.372\nfired_disc 0.0\nrelease_level 0.42\ntrial_peak 1.2\n")
    with pytest.raises(MeasureError):
        threshold.release(str(tmp_path), 1.2, 0, 0.401, 25e-6, 0.402)


def test_release_that_never_fired_or_lost_its_level_fails(monkeypatch, tmp_path):
    fake_release(monkeypatch, tmp_path, "rest_csaout 0.402\nfired_disc 1.2\nrelease_level 0.42\ntrial_peak 1.2\n")
    with pytest.raises(MeasureError):
        threshold.release(str(tmp_path), 1.2, 0, 0.401, 25e-6, 0.402)
    fake_release(monkeypatch, tmp_path, "rest_csaout 0.402\nfired_disc 0.01\ntrial_peak 1.2\n")
    with pytest.raises(MeasureError):
        threshold.release(str(tmp_path), 1.2, 0, 0.401, 25e-6, 0.402)


def test_half_point_search_runs_at_the_chosen_code(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    body = threshold.half_point_body(1.2, -5, 0.401, 25e-6, 0.402)
    assert "set trip = 0.401\n" in body and "set gain = 2.5e-05\n" in body
    assert "set baseline = 0.402\n" in body
    # code -5 sets bits 0 and 2 and leaves the sign low
    assert "alter vtrim0 dc = 1.2\nalter vtrim1 dc = 0\nalter vtrim2 dc = 1.2" in body
    assert "alter vtrim_sign dc = 0\n" in body
    assert body.index(".endc") < body.index("half_point.inc")


def test_hit_corners_carry_the_charge_in_one_nanosecond():
    fields = threshold.hit_corners(1000, 100e-9).split()
    times = [float(text[:-1]) * 1e-9 for text in fields[0::2]]
    levels = [float(text) for text in fields[1::2]]
    assert times == sorted(times) and times[0] == 0
    charge = sum((t1 - t0) * (a + b) / 2 for t0, t1, a, b in zip(times, times[1:], levels, levels[1:]))
    assert charge == pytest.approx(1000 * threshold.ELECTRON, rel=1e-6)
    assert times[levels.index(max(levels))] == pytest.approx(100.1e-9)
    assert times[-1] == pytest.approx(110.1e-9)
