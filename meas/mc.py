"""Offset, output common mode and pass flag of one mismatch sample."""

import sys
from pathlib import Path

from meas import loop, wave

# specification's mismatch-yield conditions
LIMITS = {"gain_db": 60.0, "pm_dm_deg": 55.0, "pm_cm_deg": 50.0, "ocm_err_mv": 30.0}


def passes(figures):
    return (figures["gain_db"] >= LIMITS["gain_db"]
            and figures["pm_dm_deg"] >= LIMITS["pm_dm_deg"]
            and figures["pm_cm_deg"] >= LIMITS["pm_cm_deg"]
            and figures["ocm_err_mv"] <= LIMITS["ocm_err_mv"])


def measure(directory):
    directory = Path(directory)
    vid, ocm, vocm = loop.operating_point(directory)
    _, gain = loop.open_loop(directory)
    figures = {
        "vos_mv": vid * 1e3,
        "ocm_err_mv": abs(ocm - vocm) * 1e3,
        "gain_db": loop.dc_gain_db(gain),
        "pm_dm_deg": loop.measure_probe(directory, "dm")[0],
        "pm_cm_deg": loop.common_mode(directory)["pm_cm_deg"],
    }
    figures["pass"] = 1 if passes(figures) else 0
    return figures


def main(argv=None):
    return wave.main("meas.mc", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
