"""Model fit tests"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from abbacap import encode, picofarads_to_volts, quantise
from benches.measure import model as fit
from benches.model import bench
from benches.measure.sweep import read_wrdata

CASES = Path(__file__).parent / "cases"


def step_response(tau_ns, final_v, edge_s=625e-9, slew_ns=20.0, step_s=5e-9):
    """Output that slews to half its step and then settles with one time constant."""
    time = np.arange(0, 1.6e-6 + step_s / 2, step_s)
    after = (time - edge_s) * 1e9
    share = np.where(after <= slew_ns, 0.5 * after / slew_ns, 1 - 0.5 * np.exp(-(after - slew_ns) / tau_ns))
    return time, final_v * np.where(after > 0, share, 0.0)


def test_tau_of_known_step():
    print("fitting steps of 12, 24, 96 and 300 ns")
    for tau in (12.0, 24.0, 96.0, 300.0):
        time, vdiff = step_response(tau, 0.44)
        assert fit.fit_tau_ns(time, vdiff, 625e-9, 1.5e-6) == pytest.approx(tau, rel=0.01)


def test_tau_of_negative_step():
    print("fitting a falling step")
    time, vdiff = step_response(24.0, -0.44)
    assert fit.fit_tau_ns(time, vdiff, 625e-9, 1.5e-6) == pytest.approx(24.0, rel=0.02)


def test_tau_needs_a_step():
    print("fitting a flat output")
    time = np.arange(0, 1.6e-6, 5e-9)
    with pytest.raises(ValueError):
        fit.fit_tau_ns(time, np.full(time.shape, 0.1), 625e-9, 1.5e-6)


def test_tau_rejects_ramp_and_garbled():
    print("fitting a ramp that never settles, then a step with a gap")
    time = np.arange(0, 1.6e-6, 5e-9)
    ramp = np.clip(time - 625e-9, 0, None) * 0.5e6
    with pytest.raises(ValueError):
        fit.fit_tau_ns(time, ramp, 625e-9, 1.5e-6)
    time, vdiff = step_response(24.0, 0.44)
    vdiff[200] = np.nan
    with pytest.raises(ValueError):
        fit.fit_tau_ns(time, vdiff, 625e-9, 1.5e-6)


def test_tau_rejects_reading_before_edge():
    print("swapping the edge and the sampling instant")
    time, vdiff = step_response(24.0, 0.44)
    with pytest.raises(ValueError):
        fit.fit_tau_ns(time, vdiff, 1.5e-6, 625e-9)


def test_feedback_inverts_the_model_equation():
    print("solving for Cf from gains that the model's own equation gives")
    for feedback in (3.24, 3.6, 3.96, 14.4):
        gain = fit.closed_loop_volts_per_pf(feedback, 420.0, 21.0)
        assert fit.feedback_pf(gain, 420.0, 21.0) == pytest.approx(feedback, rel=1e-12)


def test_feedback_known_value():
    print("checking 0.48648 V/pF at an OTA gain of 419")
    # 1.8 x 419 / 0.48648 = 1550.32, less 21 pF, over 420
    assert fit.feedback_pf(0.48648, 419.0, 21.0) == pytest.approx(3.64124, rel=1e-5)
    assert fit.closed_loop_volts_per_pf(3.6, 1e12, 21.0) == pytest.approx(0.5, rel=1e-9)


def test_feedback_follows_ota_gain():
    print("halving the OTA gain at the same measured gain")
    assert fit.feedback_pf(0.48648, 200.0, 21.0) < fit.feedback_pf(0.48648, 400.0, 21.0) - 0.04


@pytest.mark.parametrize("bad", [0.0, -0.48, math.nan, math.inf])
def test_feedback_rejects_bad_gain(bad):
    print(f"solving for Cf from {bad}")
    with pytest.raises(ValueError):
        fit.feedback_pf(bad, 419.0, 21.0)


def test_gain_and_offset():
    print("reading +0.9 pF and -0.9 pF with 0.2 mV of offset")
    slope, offset = fit.gain_and_offset(0.4382, -0.4378, 0.9)
    assert slope == pytest.approx(0.8760 / 1.8)
    assert offset == pytest.approx(0.2e-3)


def test_gain_rejects_swapped_sign():
    print("reading the signs swapped")
    with pytest.raises(ValueError):
        fit.gain_and_offset(-0.4378, 0.4382, 0.9)


def residues_for(steps, gains, nominal=(-0.443, -0.2215, -0.11075), delta=2e-3, offset=0.0):
    values = []
    for step, gain, centre in zip(steps, gains, nominal):
        for extra in (0.0, delta):
            values.append(gain * (centre + extra + 100 * step) + offset)
    return values


def test_pair_steps_of_known_pairs():
    print("recovering three pair steps with unequal residue gains")
    steps = [4575.7e-6, 2287.4e-6, 1143.8e-6]
    found = fit.pair_steps_v(residues_for(steps, [0.959, 0.952, 0.952]), (-0.443, -0.2215, -0.11075), 2e-3)
    assert found == pytest.approx(steps, rel=1e-9)


def test_pair_steps_keep_their_order():
    print("swapping the half and quarter pairs' residues")
    steps = [4575.7e-6, 2287.4e-6, 1143.8e-6]
    residues = residues_for(steps, [0.96, 0.95, 0.95])
    swapped = residues[:2] + residues[4:] + residues[2:4]
    found = fit.pair_steps_v(swapped, (-0.443, -0.2215, -0.11075), 2e-3)
    assert found[1] != pytest.approx(steps[1], rel=0.01)


def test_pair_steps_reject_garbled():
    print("giving five residues, then a flat residue")
    residues = residues_for([4.5e-3, 2.3e-3, 1.1e-3], [0.96] * 3)
    with pytest.raises(ValueError):
        fit.pair_steps_v(residues[:5], (-0.443, -0.2215, -0.11075), 2e-3)
    residues[1] = residues[0]
    with pytest.raises(ValueError):
        fit.pair_steps_v(residues, (-0.443, -0.2215, -0.11075), 2e-3)


def ramp_decisions(threshold_v, first_up=True, strobes=20, span_v=1e-3):
    """Decisions of an ideal comparator on a ramp up and a ramp down, 0.1 mV a strobe."""
    up = np.linspace(-span_v, span_v, strobes + 1)
    inputs = np.concatenate([up, up[::-1][1:]] if first_up else [up[::-1], up[1:]])
    return [(float(value), bool(value > threshold_v)) for value in inputs]


@pytest.mark.parametrize("first_up", [True, False])
def test_comparator_offset_of_known_threshold(first_up):
    print(f"finding a +0.32 mV threshold, ramp {'up' if first_up else 'down'} first")
    offset = fit.comparator_offset_v(ramp_decisions(0.32e-3, first_up))
    assert offset == pytest.approx(-0.32e-3, abs=0.05e-3)


def test_comparator_offset_sign():
    print("finding thresholds of -0.3 mV and +0.3 mV")
    assert fit.comparator_offset_v(ramp_decisions(-0.3e-3)) > 0.2e-3
    assert fit.comparator_offset_v(ramp_decisions(0.3e-3)) < -0.2e-3


def test_comparator_offset_needs_flips():
    print("ramping past no threshold, then flipping twice on one ramp")
    with pytest.raises(ValueError):
        fit.comparator_offset_v(ramp_decisions(5e-3))
    decisions = ramp_decisions(0.0)
    decisions[3] = (decisions[3][0], True)
    with pytest.raises(ValueError):
        fit.comparator_offset_v(decisions)


def test_strobe_decisions_from_waves():
    print("reading decisions from the comparator case file")
    waves = read_wrdata(CASES / "model_comparator_decisions.txt")
    decisions = fit.strobe_decisions(waves, 1.2)
    assert len(decisions) == 4
    assert [decision for _, decision in decisions] == [False, False, True, True]
    assert fit.comparator_offset_v(decisions + decisions[::-1]) == pytest.approx(0.1e-3, abs=1e-9)


def test_noise_volts():
    print("adding 120, 150, 35 and 60 uV")
    assert fit.noise_volts({"ota": 120e-6, "reset": 150e-6, "dac": 35e-6, "preamp": 60e-6}) == \
        pytest.approx(math.sqrt(120 ** 2 + 150 ** 2 + 35 ** 2 + 60 ** 2) * 1e-6)
    with pytest.raises(ValueError):
        fit.noise_volts({})
    with pytest.raises(ValueError):
        fit.noise_volts({"ota": math.nan})


def test_disagreement_in_own_segment_steps():
    print("comparing words one and three mantissa steps apart")
    exponent_two = encode(0, 0, 2, 95), encode(0, 0, 2, 96)
    exponent_zero = encode(0, 1, 0, 42), encode(0, 1, 0, 45)
    distances = fit.disagreement([exponent_two[0], exponent_zero[0]], [exponent_two[1], exponent_zero[1]])
    assert distances == pytest.approx([1.0, 3.0])


def test_disagreement_across_segments_uses_the_transistor_segment():
    print("comparing words on either side of the exponent 0 to 1 edge, both ways")
    low, high = encode(0, 0, 0, 127), encode(0, 0, 1, 64)
    # 127.5 x 1.17 mV against 64.5 x 2.34 mV, 1.5 finest steps apart
    assert fit.disagreement([low], [high]) == pytest.approx([1.5])
    assert fit.disagreement([high], [low]) == pytest.approx([0.75])


def test_disagreement_of_opposite_signs():
    print("comparing +0 and -0 in exponent 0")
    assert fit.disagreement([encode(0, 0, 0, 0)], [encode(0, 1, 0, 0)]) == pytest.approx([1.0])


def test_disagreement_matches_ideal_quantiser():
    print("quantising the same inputs twice")
    words = [quantise(picofarads_to_volts(value, 0)) for value in (0.1, -0.1, 0.25, -0.5, 0.9)]
    assert max(fit.disagreement(words, words)) == 0.0


def test_disagreement_rejects_garbled():
    print("comparing garbled words, unequal lists and another range")
    good = encode(0, 0, 2, 95)
    with pytest.raises(ValueError):
        fit.disagreement([good], [0x180])
    with pytest.raises(ValueError):
        fit.disagreement([good, good], [good])
    with pytest.raises(ValueError):
        fit.disagreement([], [])
    with pytest.raises(ValueError):
        fit.disagreement([good], [good | 1 << 10])


def test_parameters_complete_and_finite():
    print("checking the parameter set of the model")
    values = json.loads((CASES / "model_parameters.json").read_text())
    ordered = fit.parameters(values)
    assert list(ordered) == list(fit.PARAMETERS)
    assert isinstance(ordered["SEED"], int)
    with pytest.raises(ValueError):
        fit.parameters({name: value for name, value in values.items() if name != "TAU_NS"})
    with pytest.raises(ValueError):
        fit.parameters(dict(values, TAU_NS=math.nan))
    with pytest.raises(ValueError):
        fit.parameters(dict(values, EXTRA_PF=1.0))


def test_sample_outside_run():
    print("reading after the end of a run")
    waves = {"time": np.array([0.0, 1e-6]), "vdiff": np.array([0.0, 0.1])}
    assert fit.sample(waves, "vdiff", 0.5e-6) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        fit.sample(waves, "vdiff", 2e-6)


def sampling_waves(levels, vdd=1.2, valid_delay_s=2.5e-6, conversion_s=4e-6, step_s=0.1e-9, connect_s=3e-9):
    """SMP falling at 1.5 us into each conversion and CON rising connect_s later. The top
    plates ring for 1 ns after each fall, settle to a level, and leave it 1 ns after CON."""
    time = np.arange(0, conversion_s * len(levels), step_s)
    smp = np.full(time.shape, vdd)
    con = np.zeros(time.shape)
    difference = np.zeros(time.shape)
    valid = []
    for index, level in enumerate(levels):
        edge = index * conversion_s + 1.5e-6
        smp[(time >= edge) & (time < edge + 1e-6)] = 0.0
        con[(time >= edge + connect_s) & (time < edge + 1e-6)] = vdd
        difference[time >= edge] = 5 * level
        difference[time >= edge + 1e-9] = level
        difference[time >= edge + connect_s + 1e-9] = 0.9 * level
        valid.append(edge + valid_delay_s)
    waves = {"time": time, "smp": smp, "con": con, "topp": 0.62 + difference / 2, "topn": 0.62 - difference / 2}
    return waves, valid


def test_sampled_levels_read_before_the_comparator_joins():
    print("reading three sampled levels as CON rises, 3 ns and 12 ns after SMP falls")
    for connect_s in (3e-9, 12e-9):
        waves, valid = sampling_waves([0.1, -0.2, 0.05], connect_s=connect_s)
        assert fit.sampled_levels(waves, 1.2, valid) == pytest.approx([0.1, -0.2, 0.05], abs=1e-9)


def test_sampled_levels_ignore_rising_edges():
    print("inverting SMP, and then CON, so that the edges run the wrong way")
    waves, valid = sampling_waves([0.1, -0.2])
    with pytest.raises(ValueError):
        fit.sampled_levels(dict(waves, smp=1.2 - waves["smp"]), 1.2, valid)
    with pytest.raises(ValueError):
        fit.sampled_levels(dict(waves, con=1.2 - waves["con"]), 1.2, valid)


def test_sampled_levels_need_their_waveforms():
    print("reading without the top plates, without a falling edge and without CON rising")
    waves, valid = sampling_waves([0.1])
    with pytest.raises(ValueError):
        fit.sampled_levels({name: waves[name] for name in ("time", "smp", "con", "topp")}, 1.2, valid)
    with pytest.raises(ValueError):
        fit.sampled_levels(dict(waves, smp=np.full(waves["time"].shape, 1.2)), 1.2, valid)
    with pytest.raises(ValueError):
        fit.sampled_levels(dict(waves, con=np.zeros(waves["time"].shape)), 1.2, valid)


def test_sampled_differences_in_each_segment():
    print("comparing sampled levels in the steps of each word's segment")
    steps = (4.4e-3, 2.2e-3, 1.1e-3)
    words = [encode(0, 0, 2, 100), encode(0, 1, 1, 40), encode(0, 0, 0, 3)]
    transistor = [0.40, -0.10, 0.004]
    model = [0.40 + 2.2e-3, -0.10 - 1.1e-3, 0.004 + 0.55e-3]
    assert fit.sampled_differences(transistor, model, words, steps) == pytest.approx([0.5, 0.5, 0.5])
    assert fit.sampled_differences(model, transistor, words, steps) == pytest.approx([0.5, 0.5, 0.5])


def test_sampled_differences_reject_garbled():
    print("comparing lists of different lengths, a bad step and a missing level")
    steps = (4.4e-3, 2.2e-3, 1.1e-3)
    words = [encode(0, 0, 2, 100)]
    with pytest.raises(ValueError):
        fit.sampled_differences([0.4, 0.3], [0.4], words, steps)
    with pytest.raises(ValueError):
        fit.sampled_differences([0.4], [0.4], words, (4.4e-3, 0.0, 1.1e-3))
    with pytest.raises(ValueError):
        fit.sampled_differences([math.nan], [0.4], words, steps)


def expected_sampled(values, picofarads, settle_ns=875.0):
    """The sampled voltage that the model's equations give, worked out apart from the model."""
    return values["OUTPUT_OFFSET_V"] + fit.closed_loop_volts_per_pf(
        values["FEEDBACK_FINE_PF"], values["OTA_GAIN"], values["INPUT_PF"]) * picofarads * \
        (1 - math.exp(-settle_ns / values["TAU_NS"]))


def expected_word(values, picofarads):
    """The word that the model's equations give, worked out apart from the model."""
    volts = expected_sampled(values, picofarads)
    negative = not volts + values["COMPARATOR_OFFSET_V"] > 0

    def keeps(bits, step):
        residue = volts + (bits * step if negative else -bits * step) + values["COMPARATOR_OFFSET_V"]
        return (residue > 0) != negative

    steps = {2: values["STEP_FULL_V"], 1: values["STEP_HALF_V"], 0: values["STEP_QUARTER_V"]}
    exponent = 2 if keeps(64, steps[2]) else 1 if keeps(64, steps[1]) else 0
    bits = 0
    for bit in range(6, -1, -1):
        if keeps(bits | 1 << bit, steps[exponent]):
            bits |= 1 << bit
    return encode(0, int(negative), exponent, bits)


def test_model_run_gives_the_equations_words(tmp_path):
    print("converting six points with abbacap_model in Icarus")
    values = fit.parameters(json.loads((CASES / "model_parameters.json").read_text()))
    values["NOISE_V"] = 0.0
    points = [-0.9, 0.1, 0.9, -0.1, 0.5, -0.25]
    words, sampled = bench.run_model(values, points, tmp_path)
    assert words == [expected_word(values, value) for value in points]
    assert sampled == pytest.approx([expected_sampled(values, value) for value in points], abs=1e-6)


def test_model_run_follows_its_parameters(tmp_path):
    print("converting +0.9 pF with the full pair's step 3% smaller")
    values = fit.parameters(json.loads((CASES / "model_parameters.json").read_text()))
    values["NOISE_V"] = 0.0
    first = bench.run_model(values, [0.9], tmp_path)[0][0]
    values["STEP_FULL_V"] *= 0.97
    second = bench.run_model(values, [0.9], tmp_path)[0][0]
    assert second - first == 3
    assert second == expected_word(values, 0.9)


def test_model_run_fails_without_points(tmp_path):
    print("running the model with no points")
    values = fit.parameters(json.loads((CASES / "model_parameters.json").read_text()))
    with pytest.raises(bench.BenchFailure):
        bench.run_model(values, [], tmp_path)


def test_deck_takes_corner_files(tmp_path):
    print("preparing the converter deck for a run folder")
    text = bench.prepare(bench.DECKS / "converter.sp", tmp_path, tmp_path / "header.spice",
                         tmp_path / "cells.spice", {"bias", "cdac"})
    lines = text.split("\n")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert "$ROOT" not in text
    control = (tmp_path / "abbacap_ctrl.spice").read_text()
    assert 'sim_args=["./abbacap_cosim.vvp"]' in control
    assert (tmp_path / "abbacap_cosim.vvp").resolve() == (bench.ROOT / "build/rtl/abbacap_cosim.vvp").resolve()


def test_deck_drops_the_cells_own_schematics(tmp_path):
    print("preparing the OTA gain deck, whose bias schematic the netlist replaces")
    text = bench.prepare(bench.ROOT / "benches" / "ota_gain.sp", tmp_path, tmp_path / "h", tmp_path / "n", {"bias"})
    assert "analog/bias.spice" not in text
    kept = bench.prepare(bench.ROOT / "benches" / "ota_gain.sp", tmp_path, tmp_path / "h", tmp_path / "n", set())
    assert "analog/bias.spice" in kept


def test_deck_with_missing_include_fails(tmp_path):
    print("preparing a deck whose include is missing")
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\n.include $ROOT/benches/no_such_fixture.inc\n.end\n")
    with pytest.raises(bench.BenchFailure):
        bench.prepare(deck, tmp_path, tmp_path / "h", tmp_path / "n", set())


# model_fit entry point
def write_amplifier_outputs(path, taus_ns, fine_v_per_pf=0.4856, coarse_v_per_pf=0.1233, vdd=1.2):
    """The amplifier run's outputs, each measured conversion settling with its own time constant."""
    time = np.arange(0.0, 12.0e-6, 5e-9)
    vdiff, dcap, rng = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    ends = bench.AMPLIFIER_STARTS_S[1:] + (time[-1] + 5e-9,)
    for index, (start, end) in enumerate(zip(bench.AMPLIFIER_STARTS_S, ends)):
        range_bit, picofarads = bench.AMPLIFIER_POINTS[index]
        inside = (time >= start) & (time < end)
        final = picofarads * (coarse_v_per_pf if range_bit else fine_v_per_pf)
        _, response = step_response(taus_ns[index], final, edge_s=bench.EDGE_S, step_s=5e-9)
        vdiff[inside] = np.interp(time[inside] - start, np.arange(len(response)) * 5e-9, response)
        dcap[inside] = picofarads
        rng[inside] = vdd * range_bit
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn) v(dcap) v(rng)\n")
        for row in zip(time, 0.62 + vdiff / 2, 0.62 - vdiff / 2, dcap, rng):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def fit_environment(monkeypatch, tmp_path, taus_ns):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_fc a b\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    runs = []

    def simulate(name, source, context, outputs=()):
        runs.append(name)
        if taus_ns is not None:
            write_amplifier_outputs(context["folder"] / "amplifier_outputs.txt", taus_ns)
        return context["folder"] / f"{name}.log"

    monkeypatch.setattr(bench, "simulate", simulate)
    return runs


@pytest.mark.parametrize("taus", [(24.0, 18.0), (18.0, 24.0)])
def test_fit_prints_the_slower_time_constant_of_the_amplifier_run_alone(monkeypatch, tmp_path, capsys, taus):
    print(f"fitting fine steps of {taus[0]} and {taus[1]} ns")
    runs = fit_environment(monkeypatch, tmp_path, (30.0, *taus, 30.0, 30.0, 30.0))
    bench.fit_main()
    printed = capsys.readouterr().out
    assert runs == ["amplifier"]
    tau_ns = float(printed.split("tau_ns = ")[1].split()[0])
    assert tau_ns == pytest.approx(24.0, rel=0.02)


def test_fit_without_the_amplifier_outputs_fails(monkeypatch, tmp_path):
    print("fitting with no amplifier outputs written")
    fit_environment(monkeypatch, tmp_path, None)
    with pytest.raises(OSError):
        bench.fit_main()


def test_fit_outside_signoff_fails(monkeypatch):
    print("fitting without the corner's files")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchFailure, match="SIGNOFF_NETLIST"):
        bench.fit_main()
