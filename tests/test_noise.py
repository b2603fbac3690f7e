"""Noise sum tests"""

import math

import pytest

from benches.measure import noise


def known_terms(**changes):
    terms = dict(ota_output_v=120e-6, reset_input_v=25e-6, input_over_feedback=6.0,
                 dac_capacitance_f=2.56e-12, temperature_c=27.0, preamp_input_v=60e-6)
    terms.update(changes)
    return terms


def test_known_sum():
    print("summing four known terms")
    terms = noise.output_terms(**known_terms())
    dac = math.sqrt(2 * 1.380649e-23 * 300.15 / 2.56e-12)
    assert terms["reset"] == pytest.approx(150e-6)
    assert terms["dac"] == pytest.approx(dac)
    expected_v = math.sqrt(120e-6 ** 2 + 150e-6 ** 2 + dac ** 2 + 60e-6 ** 2)
    # 1 fF per side gives 1.8 V x 1 fF / 3.6 pF = 0.5 mV at the output
    expected_ff = expected_v / 0.5e-3
    assert noise.input_rms_ff(terms, 3.6e-12) == pytest.approx(expected_ff, rel=1e-9)


@pytest.mark.parametrize("name", ["ota_output_v", "reset_input_v", "preamp_input_v"])
def test_factor_of_two_shows(name):
    print(f"doubling {name}")
    base = noise.input_rms_ff(noise.output_terms(**known_terms()), 3.6e-12)
    doubled = known_terms()
    doubled[name] *= 2
    moved = noise.input_rms_ff(noise.output_terms(**doubled), 3.6e-12)
    assert moved > base * 1.05


def test_lost_term_shows():
    print("dropping each term in turn")
    terms = noise.output_terms(**known_terms())
    full = noise.input_rms_ff(terms, 3.6e-12)
    for name in terms:
        fewer = {key: value for key, value in terms.items() if key != name}
        assert noise.input_rms_ff(fewer, 3.6e-12) < full * 0.99


def test_hotter_is_noisier():
    print("comparing kT/C at -40 C and 85 C")
    cold = noise.output_terms(**known_terms(temperature_c=-40.0))["dac"]
    hot = noise.output_terms(**known_terms(temperature_c=85.0))["dac"]
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15))


@pytest.mark.parametrize("change", [dict(ota_output_v=float("nan")), dict(reset_input_v=-1e-6),
                                    dict(dac_capacitance_f=0.0), dict(preamp_input_v="60u"),
                                    dict(input_over_feedback=None)])
def test_garbled_input_fails(change):
    print(f"rejecting {change}")
    with pytest.raises(ValueError):
        noise.output_terms(**known_terms(**change))


LOG = """Circuit: noise
amplify_cm_error_mv = 1.5
reset_cm_error_mv = 0.8
feedback_pf = 3.6
noise_ota_output_v = 120e-6
noise_preamp_input_v = 60e-6
dac_capacitance_pf = 2.56
noise_reset_input_v = 2.5e-05
"""


def test_log_sum(tmp_path):
    print("summing the terms of a known log")
    path = tmp_path / "run.log"
    path.write_text(LOG)
    terms, total = noise.from_log(path, 27.0)
    expected = noise.input_rms_ff(noise.output_terms(120e-6, 25e-6, 21.0 / 3.6, 2.56e-12, 27.0, 60e-6),
                                  3.6e-12)
    assert total == pytest.approx(expected)
    assert terms["reset"] == pytest.approx(25e-6 * 21.0 / 3.6)


@pytest.mark.parametrize("name", ["amplify_cm_error_mv", "reset_cm_error_mv"])
def test_log_rejects_a_railed_ota(tmp_path, name):
    print(f"refusing a log with {name} at 25 mV")
    path = tmp_path / "run.log"
    path.write_text(LOG.replace(f"{name} = ", f"{name} = 25 ").replace(f"{name} = 25 1.5", f"{name} = 25")
                    .replace(f"{name} = 25 0.8", f"{name} = 25"))
    with pytest.raises(ValueError, match="VCM"):
        noise.from_log(path, 27.0)


def test_log_missing_or_garbled_fails(tmp_path):
    print("refusing a log with a missing and a garbled figure")
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("dac_capacitance_pf = 2.56\n", ""))
    with pytest.raises(ValueError, match="dac_capacitance_pf"):
        noise.from_log(path, 27.0)
    path.write_text(LOG.replace("feedback_pf = 3.6", "feedback_pf = nan(x)"))
    with pytest.raises(ValueError):
        noise.from_log(path, 27.0)
