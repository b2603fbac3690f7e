"""Start-up common-mode error"""

import os
import sys

from .figures import read_figures


def cm_error_mv(outp_v, outn_v, vcm_v):
    """Distance of the output common mode from VCM, whichever side it lies on."""
    return 1000 * abs((outp_v + outn_v) / 2 - vcm_v)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("startup post: SIGNOFF_DIR is not set")
    figures = read_figures(os.path.join(folder, "run.log"), ("outp_end_v", "outn_end_v", "vcm_end_v"))
    print(f"cm_error_mv = {cm_error_mv(figures['outp_end_v'], figures['outn_end_v'], figures['vcm_end_v']):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
