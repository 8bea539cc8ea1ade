import numpy as np
import pytest

from measure import bias
from measure import posts
from measure.waveform import MeasureError

SUPPLY = 1.2


def write_setup(folder, **extra):
    resistance = 65e3
    current = bias.design_current(resistance, 27)
    values = {"supply_level": SUPPLY, "reference_drop": current * resistance,
              "replica_current": bias.REPLICA_VOLTAGE / resistance, "baseline": 0.4, "vbl": 0.4,
              "trip": 0.401, "gain": 27e-6, "threshold": 0.428, "half_point_fires": 1,
              "half_point_quiet": 0, "half_point_width": 0.1e-3, "half_point_rest_error": 0.1e-3}
    values.update(extra)
    (folder / "setup.txt").write_text("".join(f"{key} {value}\n" for key, value in values.items()))


def write_out(folder, name, edges, stop, columns=None):
    """OUT as a list of (rise, fall) pulses with 0.1 ns edges, and optional columns as functions of time."""
    time = [0.0]
    level = [0.0]
    for rise, fall in edges:
        time += [rise - 50e-12, rise + 50e-12, fall - 50e-12, fall + 50e-12]
        level += [0.0, SUPPLY, SUPPLY, 0.0]
    time.append(stop)
    level.append(0.0)
    columns = columns or {}
    if columns:
        # 1 ns steps, with 10 ps steps around the hit's edge
        dense = np.unique(np.concatenate([time, np.arange(0.0, stop, 1e-9), np.arange(195e-9, 215e-9, 10e-12)]))
        level = list(np.interp(dense, time, level))
        time = list(dense)
    extra = {name: [function(t) for t in time] for name, function in columns.items()}
    header = "time v(out)" + "".join(f" {name}" for name in extra) + "\n"
    (folder / name).write_text(header + "".join(
        f"{t:.6e} {v}" + "".join(f" {extra[name][index]:.6e}" for name in extra) + "\n"
        for index, (t, v) in enumerate(zip(time, level))))


def csa_ramp(t, start=200e-9, rise=5e-9, step=0.27):
    """CSAOUT from 0.4 V, a linear 270 mV rise over 5 ns, then flat."""
    return 0.4 + step * min(max((t - start) / rise, 0.0), 1.0)


def disc_falling_at(when):
    return lambda t: SUPPLY if t < when else 0.0


def channel_columns(disc_fall=202.5e-9):
    return {"v(xch.xpix.csaout)": csa_ramp, "v(xch.xpix.disc)": disc_falling_at(disc_fall)}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path)
    return tmp_path


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_channel_counts_hit_and_injection(folder, capsys):
    write_out(folder, "channel_wave", [(205e-9, 365e-9), (1.505e-6, 1.66e-6)], 2.2e-6, channel_columns())
    posts.channel(str(folder))
    result = figures(capsys)
    assert result["hits"] == 1 and result["injected_hits"] == 1 and result["hole_hits"] == 0
    assert result["toa_ns"] == pytest.approx(5.0, abs=0.01)
    assert result["tot_ns"] == pytest.approx(160.0, abs=0.01)


def test_channel_counts_a_split_pulse_as_two(folder, capsys):
    write_out(folder, "channel_wave", [(205e-9, 300e-9), (310e-9, 365e-9)], 2.2e-6, channel_columns())
    posts.channel(str(folder))
    result = figures(capsys)
    assert result["hits"] == 2 and result["injected_hits"] == 0


def test_channel_with_no_hit_reports_zero(folder, capsys):
    write_out(folder, "channel_wave", [], 2.2e-6, channel_columns())
    posts.channel(str(folder))
    result = figures(capsys)
    assert result["hits"] == 0 and "toa_ns" not in result


def test_channel_edge_of_a_known_ramp(folder, capsys):
    write_out(folder, "channel_wave", [(205e-9, 365e-9)], 2.2e-6, channel_columns())
    posts.channel(str(folder))
    result = figures(capsys)
    # 10 to 90 % of a 5 ns ramp, 270 mV over 5 ns, VTH 0.428 V crossed at 200.519 ns
    assert result["csa_rise_ns"] == pytest.approx(4.0, abs=0.02)
    assert result["csa_slope_mv_per_ns"] == pytest.approx(54.0, rel=0.01)
    assert result["disc_delay_ns"] == pytest.approx(1.981, abs=0.02)


def test_channel_delay_keeps_its_sign(folder, capsys):
    write_out(folder, "channel_wave", [(205e-9, 365e-9)], 2.2e-6, channel_columns(disc_fall=200.3e-9))
    posts.channel(str(folder))
    assert figures(capsys)["disc_delay_ns"] == pytest.approx(-0.219, abs=0.02)


def test_channel_without_csa_or_disc_fails(folder):
    write_out(folder, "channel_wave", [(205e-9, 365e-9)], 2.2e-6)
    with pytest.raises(MeasureError):
        posts.channel(str(folder))
    write_out(folder, "channel_wave", [(205e-9, 365e-9)], 2.2e-6,
              {"v(xch.xpix.csaout)": lambda t: 0.4, "v(xch.xpix.disc)": disc_falling_at(202e-9)})
    with pytest.raises(MeasureError):
        posts.channel(str(folder))


def test_channel_with_dead_bias_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_setup(tmp_path, reference_drop=1e-9)
    write_out(tmp_path, "channel_wave", [(205e-9, 365e-9)], 2.2e-6)
    with pytest.raises(MeasureError):
        posts.channel(str(tmp_path))


@pytest.mark.parametrize("broken", [{"half_point_fires": 0}, {"half_point_quiet": 1},
                                    {"half_point_width": 0.2e-3}, {"half_point_width": 0},
                                    {"half_point_rest_error": 2.5e-3}])
def test_setup_refuses_a_threshold_search_without_bracket(folder, broken):
    write_setup(folder, **broken)
    with pytest.raises(MeasureError):
        posts.setup(str(folder))


def test_setup_refuses_a_threshold_without_its_search(folder):
    (folder / "setup.txt").write_text((folder / "setup.txt").read_text().replace("half_point_width", "width"))
    with pytest.raises(MeasureError):
        posts.setup(str(folder))


def test_walk_is_small_minus_large(folder, capsys):
    write_out(folder, "walk_small", [(112e-9, 150e-9)], 400e-9)
    write_out(folder, "walk_large", [(103e-9, 390e-9)], 400e-9)
    posts.walk(str(folder))
    assert figures(capsys)["walk_ns"] == pytest.approx(9.0, abs=0.01)
    # swapped records give a negative walk, never the same figure
    write_out(folder, "walk_small", [(103e-9, 150e-9)], 400e-9)
    write_out(folder, "walk_large", [(112e-9, 390e-9)], 400e-9)
    posts.walk(str(folder))
    assert figures(capsys)["walk_ns"] == pytest.approx(-9.0, abs=0.01)


def test_walk_without_a_hit_fails(folder):
    write_out(folder, "walk_small", [], 400e-9)
    write_out(folder, "walk_large", [(103e-9, 390e-9)], 400e-9)
    with pytest.raises(MeasureError):
        posts.walk(str(folder))


def write_tot(folder, pulses=None, stop=1.6e-6):
    """Records of every tot charge, one pulse of 16 ns per ke- each, unless pulses gives others."""
    pulses = pulses or {}
    for kilo in posts.PULSE_CHARGES:
        edges = pulses.get(kilo, [(105e-9, 105e-9 + kilo * 16e-9)])
        write_out(folder, posts.record_name(kilo), edges, stop)


def test_tot_of_a_straight_line_and_of_a_bend(folder, capsys):
    write_tot(folder)
    posts.tot(str(folder))
    result = figures(capsys)
    assert result["nonlinearity_pct"] == pytest.approx(0, abs=0.01)
    assert result["tot_10ke_ns"] == pytest.approx(160, abs=0.01)
    assert result["pulse_faults"] == 0
    write_tot(folder, {2: [(105e-9, 105e-9 + 32e-9 - 8e-9)]})
    posts.tot(str(folder))
    # 8 ns short at the first point: 8 (1 - h) over a span of (16 + 72/330) x 18 ns
    assert figures(capsys)["nonlinearity_pct"] == pytest.approx(1.794, abs=0.01)


def test_tot_counts_a_refire_and_a_hit_that_never_ends(folder, capsys):
    # 1.5 ke- fires twice; 4 ke- rises and is still high when its record ends
    write_tot(folder, {1.5: [(110e-9, 130e-9), (131.7e-9, 135e-9)]})
    (folder / "tot_4").write_text(f"time v(out)\n0 0\n103.95e-9 0\n104.05e-9 {SUPPLY}\n1.6e-6 {SUPPLY}\n")
    posts.tot(str(folder))
    result = figures(capsys)
    assert result["pulse_faults"] == 2
    # 4 ke- has no ToT, so the line is not drawn
    assert "nonlinearity_pct" not in result


def test_tot_counts_a_missed_hit_and_keeps_the_line_of_the_others(folder, capsys):
    write_tot(folder, {1.5: []})
    posts.tot(str(folder))
    result = figures(capsys)
    assert result["pulse_faults"] == 1
    assert result["nonlinearity_pct"] == pytest.approx(0, abs=0.01)


def test_tot_refire_keeps_the_first_pulse_as_tot(folder, capsys):
    write_tot(folder, {20: [(102e-9, 102e-9 + 320e-9), (102e-9 + 322e-9, 102e-9 + 326e-9)]})
    posts.tot(str(folder))
    result = figures(capsys)
    assert result["pulse_faults"] == 1
    assert result["tot_20ke_ns"] == pytest.approx(320, abs=0.01)


def test_tot_with_a_missing_or_short_record_fails(folder):
    write_tot(folder)
    (folder / "tot_20").unlink()
    with pytest.raises(MeasureError):
        posts.tot(str(folder))
    write_tot(folder, stop=0.9e-6)
    with pytest.raises(MeasureError):
        posts.tot(str(folder))


def test_power_in_microwatts(folder, capsys):
    write_out(folder, "power_wave", [], 4e-6)
    (folder / "power.txt").write_text("idle_power 3.84e-05\n")
    posts.power(str(folder))
    assert figures(capsys)["idle_uw"] == pytest.approx(38.4)


def test_power_with_a_spurious_hit_fails(folder):
    write_out(folder, "power_wave", [(1e-6, 1.1e-6)], 4e-6)
    (folder / "power.txt").write_text("idle_power 3.84e-05\n")
    with pytest.raises(MeasureError):
        posts.power(str(folder))


def write_jitter(folder, cmp_noise, shifted_noise, gain_at_1g, disc=1.2):
    (folder / "jitter.txt").write_text(f"cmp_balance 0.6\ncmp_noise {cmp_noise}\ncsaout_noise 3e-3\n"
                                       f"shifted_noise {shifted_noise}\nshifted_balance 0.6\n"
                                       f"disc_balance {disc}\ndisc_shifted 1.2\n")
    frequency = np.logspace(4, 9, 51)
    gain = 100 * np.interp(np.log(frequency), np.log([1e4, 1e9]), [1, gain_at_1g])
    (folder / "jitter_ac").write_text("frequency cmp_gain\n" +
                                      "".join(f"{f:.6e} {g:.6e}\n" for f, g in zip(frequency, gain)))
    # the comparison node falls at 20 mV/ns through 0.6 V, CSAOUT rises at 10 mV/ns through VTH
    time = np.linspace(0, 200e-9, 4001)
    node = np.clip(0.6 - 2e7 * (time - 110e-9), 0, 1.2)
    csaout = 0.4 + np.clip(1e7 * (time - 100e-9), 0, 0.27)
    (folder / "jitter_wave").write_text("time v(xch.xpix.xdisc.cmp) v(xch.xpix.csaout) v(out)\n" + "".join(
        f"{t:.6e} {n:.6e} {c:.6e} 0\n" for t, n, c in zip(time, node, csaout)))


def test_jitter_is_noise_over_slope(folder, capsys):
    write_jitter(folder, 1e-3, 1.05e-3, 0.9)
    posts.jitter(str(folder))
    result = figures(capsys)
    assert result["slope_mv_per_ns"] == pytest.approx(20, rel=1e-3)
    assert result["jitter_ps"] == pytest.approx(50, rel=1e-3)
    # 3 mV over 10 mV/ns at the VTH crossing of CSAOUT
    assert result["csaout_jitter_ps"] == pytest.approx(300, rel=1e-3)


def test_jitter_that_moves_with_vth_fails(folder):
    write_jitter(folder, 1e-3, 1.3e-3, 0.9)
    with pytest.raises(MeasureError):
        posts.jitter(str(folder))


def test_jitter_in_the_fired_state_fails(folder):
    write_jitter(folder, 1e-3, 1.0e-3, 0.9, disc=0.02)
    with pytest.raises(MeasureError):
        posts.jitter(str(folder))


def test_jitter_with_a_slow_node_fails(folder):
    write_jitter(folder, 1e-3, 1.0e-3, 0.01)
    with pytest.raises(MeasureError):
        posts.jitter(str(folder))


def test_enc_is_noise_over_gain(folder, capsys):
    (folder / "enc.txt").write_text("csaout_noise 3.2e-3\npeak_per_electron 2.7e-5\n")
    (folder / "enc_devices.txt").write_text(
        "onoise_total = 3.2e-3\n"
        "onoise_total_n.xch.xpix.xcsa.xm1.nsg13_lv_nmos = 2.4e-3\n"
        "onoise_total_n.xch.xpix.xcsa.xm1.nsg13_lv_nmos_flicker = 1e-3\n"
        "onoise_total_n.xch.xpix.xcsa.xm2.nsg13_lv_pmos = 1.6e-3\n")
    posts.enc(str(folder))
    result = figures(capsys)
    assert result["enc_e"] == pytest.approx(118.5, abs=0.1)
    assert result["share_xch_xpix_xcsa_xm1_pct"] == pytest.approx(56.25, abs=0.01)
    assert result["share_xch_xpix_xcsa_xm2_pct"] == pytest.approx(25.0, abs=0.01)


def test_enc_without_summary_fails(folder):
    (folder / "enc.txt").write_text("csaout_noise 3.2e-3\npeak_per_electron 2.7e-5\n")
    (folder / "enc_devices.txt").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        posts.enc(str(folder))


def test_main_rejects_unknown_bench_and_missing_folder(monkeypatch):
    assert posts.main(["posts", "nobench"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert posts.main(["posts", "channel"]) == 2


def write_startup(folder, name, stop, settle, level=1.0, gate_end=0.05):
    resistance = 65e3
    design = bias.design_current(resistance, 27)
    time = np.linspace(0, stop, 301)
    share = np.where(time >= settle, level, 1e-6)
    current = share * design
    gate = np.where(time >= settle, gate_end, 0.8)
    columns = {"v(vdd)": np.full_like(time, SUPPLY), "v(xch.xbias.nref)": current * resistance,
               "v(xch.xbias.su_gate)": gate, "i(vup)": current, "i(vun)": -current, "i(vuk)": current / 50,
               "v(replica)": np.full_like(time, 0.1), "i(vreplica)": np.full_like(time, -0.1 / resistance)}
    (folder / name).write_text("time " + " ".join(columns) + "\n" + "".join(
        f"{t:.6e} " + " ".join(f"{values[index]:.6e}" for values in columns.values()) + "\n"
        for index, t in enumerate(time)))


def test_startup_that_settles_and_holds(folder, capsys):
    write_startup(folder, "startup_1u", 31e-6, 3e-6)
    write_startup(folder, "startup_100u", 130e-6, 101e-6)
    posts.startup(str(folder))
    result = figures(capsys)
    assert result["started"] == 1
    assert result["settled_100us_us"] == pytest.approx(101, abs=0.5)


def test_startup_stuck_at_zero_is_not_started(folder, capsys):
    write_startup(folder, "startup_1u", 31e-6, 3e-6)
    write_startup(folder, "startup_100u", 130e-6, 200e-6)
    posts.startup(str(folder))
    assert figures(capsys)["started"] == 0


def test_startup_too_late_to_hold_or_with_injector_on(folder, capsys):
    write_startup(folder, "startup_1u", 31e-6, 25e-6)
    write_startup(folder, "startup_100u", 130e-6, 101e-6)
    posts.startup(str(folder))
    assert figures(capsys)["started"] == 0
    write_startup(folder, "startup_1u", 31e-6, 3e-6, gate_end=0.6)
    posts.startup(str(folder))
    assert figures(capsys)["started"] == 0


def test_startup_at_half_current_is_not_started(folder, capsys):
    write_startup(folder, "startup_1u", 31e-6, 3e-6, level=0.5)
    write_startup(folder, "startup_100u", 130e-6, 101e-6)
    posts.startup(str(folder))
    assert figures(capsys)["started"] == 0


def write_trains(folder, trains):
    """trains.txt and one OUT record a train, each train a list of per-hit pulse lists (offsets from the hit)."""
    (folder / "trains.txt").write_text(f"trains {len(trains)}\n")
    for number, hits in enumerate(trains, 1):
        pulses = [(200e-9 + index * 500e-9 + rise, 200e-9 + index * 500e-9 + fall)
                  for index, hit in enumerate(hits) for rise, fall in hit]
        write_out(folder, f"train_wave_{number}", pulses, 6.2e-6)


ONE_PULSE = [(5e-9, 60e-9)]
# OUT falls at 60 ns and fires again 2 ns later
SPLIT = [(5e-9, 60e-9), (62e-9, 70e-9)]


def write_sizing(folder, unit_rms=1.3e-3, sigma=2e-3):
    (folder / "noise_sizing.txt").write_text(f"target 2.6e-3\nunit_rms {unit_rms}\nsigma {sigma}\n")


def test_retrigger_counts_extra_edges_and_misses(folder, capsys):
    write_sizing(folder)
    # the first hit is split, the second fires once, the third is missed
    pulses = [(205e-9, 300e-9), (310e-9, 400e-9), (1.205e-6, 1.4e-6)]
    write_out(folder, "retrigger_wave", pulses, 3.2e-6)
    # train 1: hit 3 split and hit 12 missed, train 2: hit 1 split
    first = [ONE_PULSE] * 12
    first[2] = SPLIT
    first[11] = []
    second = [ONE_PULSE] * 12
    second[0] = SPLIT
    write_trains(folder, [first, second])
    posts.retrigger(str(folder))
    result = figures(capsys)
    assert result["extra_edges"] == 1
    assert result["missed_hits"] == 1
    assert result["series_noise_mv"] == pytest.approx(2.0)
    assert result["train_hits"] == 24
    assert result["train_extra_edges"] == 2
    assert result["train_missed_hits"] == 1


def test_release_noise_counts_every_announced_train(folder, capsys):
    write_sizing(folder)
    trains = [[ONE_PULSE] * 12 for _ in range(8)]
    trains[7][11] = SPLIT
    write_trains(folder, trains)
    posts.release_noise(str(folder))
    result = figures(capsys)
    assert result["train_hits"] == 96
    assert result["train_extra_edges"] == 1
    assert result["train_missed_hits"] == 0


def test_release_noise_with_a_missing_train_fails(folder):
    write_sizing(folder)
    write_trains(folder, [[ONE_PULSE] * 12 for _ in range(8)])
    (folder / "train_wave_5").unlink()
    with pytest.raises(MeasureError):
        posts.release_noise(str(folder))


def test_release_noise_with_a_short_train_fails(folder):
    write_sizing(folder)
    write_trains(folder, [[ONE_PULSE] * 12])
    write_out(folder, "train_wave_1", [(205e-9, 260e-9)], 3.0e-6)
    with pytest.raises(MeasureError):
        posts.release_noise(str(folder))


def test_release_noise_with_out_high_before_a_hit_fails(folder):
    write_sizing(folder)
    hits = [ONE_PULSE] * 12
    # the fourth hit's pulse runs on past the fifth hit
    hits[3] = [(5e-9, 560e-9)]
    write_trains(folder, [hits])
    with pytest.raises(MeasureError):
        posts.release_noise(str(folder))


def test_release_noise_with_no_trains_announced_fails(folder):
    write_sizing(folder)
    (folder / "trains.txt").write_text("trains 0\n")
    with pytest.raises(MeasureError):
        posts.release_noise(str(folder))


def test_retrigger_without_sizing_fails(folder):
    write_sizing(folder, unit_rms=0, sigma=0)
    write_out(folder, "retrigger_wave", [], 3.2e-6)
    write_trains(folder, [[ONE_PULSE] * 12])
    with pytest.raises(MeasureError):
        posts.retrigger(str(folder))


def write_comparator_loop(folder, second_pole, disc_voltage=1.2, disc_current=1.2):
    """Probe records of T = 10 / ((1 + jf/1 MHz)(1 + jf/p2)), with equal voltage and current ratios."""
    frequency = np.logspace(3, 10, 141)
    loop = 10 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / second_pole))
    # T = (x^2 - 1) / (2x + 2) when both ratios equal x, so x = 2T + 1
    ratio = 2 * loop + 1
    forward = 1 / (1 + ratio)
    current = -ratio / (1 + ratio)
    (folder / "comparator_loop_voltage").write_text("frequency forward_re forward_im\n" + "".join(
        f"{f:.9e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(frequency, forward)))
    (folder / "comparator_loop_current").write_text("frequency current_re current_im\n" + "".join(
        f"{f:.9e} {c.real:.12e} {c.imag:.12e}\n" for f, c in zip(frequency, current)))
    (folder / "comparator_loop.txt").write_text(
        f"offset 0.001\ndisc_voltage_run {disc_voltage}\ndisc_current_run {disc_current}\nfollower_n 1.5e-07\n"
        f"follower_p 1.7e-07\n")


def test_comparator_loop_margin_of_a_two_pole_loop(folder, capsys):
    write_comparator_loop(folder, 100e6)
    posts.comparator_loop(str(folder))
    result = figures(capsys)
    # crossing near 9.95 MHz: 180 - atan(9.95) - atan(0.0995) in degrees
    assert result["phase_margin_deg"] == pytest.approx(90.0, abs=0.5)
    assert result["unity_gain_mhz"] == pytest.approx(9.95, rel=0.03)
    assert result["dc_loop_gain"] == pytest.approx(10, rel=0.01)
    assert result["follower_n_ua"] == pytest.approx(0.15) and result["follower_p_ua"] == pytest.approx(0.17)
    # second pole at 3 MHz: crossing at 5.03 MHz, 180 - atan(5.03) - atan(1.68)
    write_comparator_loop(folder, 3e6)
    posts.comparator_loop(str(folder))
    assert figures(capsys)["phase_margin_deg"] == pytest.approx(42.08, abs=0.3)


@pytest.mark.parametrize("fired", ["disc_voltage", "disc_current"])
def test_comparator_loop_in_the_fired_state_fails(folder, fired):
    write_comparator_loop(folder, 100e6, **{fired: 0.0})
    with pytest.raises(MeasureError):
        posts.comparator_loop(str(folder))


def test_comparator_loop_below_unity_gain_fails(folder):
    # T = 0.5 / ((1 + jf/1 MHz)(1 + jf/100 MHz)) never reaches 1, so there is no margin to read
    frequency = np.logspace(3, 10, 141)
    loop = 0.5 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 100e6))
    write_comparator_loop(folder, 100e6)
    ratio = 2 * loop + 1
    (folder / "comparator_loop_voltage").write_text("frequency forward_re forward_im\n" + "".join(
        f"{f:.9e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(frequency, 1 / (1 + ratio))))
    (folder / "comparator_loop_current").write_text("frequency current_re current_im\n" + "".join(
        f"{f:.9e} {c.real:.12e} {c.imag:.12e}\n" for f, c in zip(frequency, -ratio / (1 + ratio))))
    with pytest.raises(MeasureError):
        posts.comparator_loop(str(folder))


def test_comparator_loop_without_the_current_run_fails(folder):
    write_comparator_loop(folder, 100e6)
    (folder / "comparator_loop_current").unlink()
    with pytest.raises(Exception):
        posts.comparator_loop(str(folder))


def write_supply(folder, up_mv, down_mv, pulse=None, step=0.02):
    """VDD up at 1 us and down at 4 us; CSAOUT dips after the first edge and rises after the second."""
    time = np.linspace(0, 7e-6, 7001)
    vdd = SUPPLY + step * ((time >= 1e-6) & (time < 4e-6))
    bump = lambda edge: np.where(time >= edge, np.exp(-(time - edge) / 50e-9), 0.0)
    csaout = 0.4 - up_mv * 1e-3 * bump(1e-6) + down_mv * 1e-3 * bump(4e-6)
    out = np.zeros_like(time)
    if pulse:
        out[(time >= pulse[0]) & (time < pulse[1])] = SUPPLY
    (folder / "supply_wave").write_text("time v(vdd) v(xch.xpix.csaout) v(out)\n" + "".join(
        f"{t:.6e} {v:.6e} {c:.6e} {o:.6e}\n" for t, v, c, o in zip(time, vdd, csaout, out)))


def test_supply_coupling_is_the_larger_step(folder, capsys):
    # 2.7 mV at 27 uV per electron over 20 mV is 5 e- per mV
    write_supply(folder, 2.7, 1.35)
    posts.supply(str(folder))
    result = figures(capsys)
    assert result["step_up_mv"] == pytest.approx(20, abs=0.01)
    assert result["step_down_mv"] == pytest.approx(-20, abs=0.01)
    assert result["coupling_up_e_per_mv"] == pytest.approx(5.0, rel=1e-3)
    assert result["coupling_down_e_per_mv"] == pytest.approx(2.5, rel=1e-3)
    assert result["coupling_e_per_mv"] == pytest.approx(5.0, rel=1e-3)
    assert result["step_hits"] == 0

    write_supply(folder, 1.35, 2.7)
    posts.supply(str(folder))
    result = figures(capsys)
    assert result["coupling_up_e_per_mv"] == pytest.approx(2.5, rel=1e-3)
    assert result["coupling_down_e_per_mv"] == pytest.approx(5.0, rel=1e-3)
    assert result["coupling_e_per_mv"] == pytest.approx(5.0, rel=1e-3)


def test_supply_counts_hits_after_the_step(folder, capsys):
    write_supply(folder, 2.7, 30, pulse=(4.01e-6, 4.2e-6))
    posts.supply(str(folder))
    assert figures(capsys)["step_hits"] == 1


def test_supply_without_record_or_step_fails(folder):
    with pytest.raises(MeasureError):
        posts.supply(str(folder))
    write_supply(folder, 2.7, 1.35, step=0.0)
    with pytest.raises(MeasureError):
        posts.supply(str(folder))
