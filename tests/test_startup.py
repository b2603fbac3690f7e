"""Start-up measurement tests"""

import pytest

from benches.measure.startup import cm_error_mv
from benches.measure.figures import read_figures


@pytest.mark.parametrize("outp, outn, expected", [(0.63, 0.63, 10.0), (0.61, 0.61, 10.0),
                                                  (0.0, 0.0, 620.0), (0.70, 0.56, 10.0)])
def test_error_of_either_sign(outp, outn, expected):
    print(f"outputs {outp} V and {outn} V against 0.62 V")
    assert cm_error_mv(outp, outn, 0.62) == pytest.approx(expected)


def test_outputs_latched_low_fail_the_row():
    print("outputs latched near ground")
    assert cm_error_mv(0.01, 0.02, 0.62) > 10


def test_missing_or_garbled_log_fails(tmp_path):
    print("a log without the end levels, and one with a garbled level")
    path = tmp_path / "run.log"
    path.write_text("outp_end_v = 0.62\nvcm_end_v = 0.62\n")
    with pytest.raises(ValueError, match="outn_end_v"):
        read_figures(path, ("outp_end_v", "outn_end_v", "vcm_end_v"))
    path.write_text("outp_end_v = 0.62\noutn_end_v = 0,61\nvcm_end_v = 0.62\n")
    with pytest.raises(ValueError, match="not a number"):
        read_figures(path, ("outp_end_v", "outn_end_v", "vcm_end_v"))
