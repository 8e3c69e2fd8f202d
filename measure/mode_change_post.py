#!/usr/bin/env python3
"""mode_change_post: failures of the mode_change bench's BW2 changes while filtering after calibration."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402
from cal_post import code_at, falling, rising  # noqa: E402

SETTLE = 5e-6        # from each change of BW2 to its common-mode check
CM_LIMIT = 20e-3     # the outputs' common mode against VCM, V


def crossings(t, v, th, after):
    """Changes of v through th, either way, after `after`."""
    return len(rising(t, v, th, after)) + len(falling(t, v, th, after))


def changes(path):
    """The record's BW2 changes and what follows them: a rise after DONE, and a fall after the rise's check
    where the record has one. Columns as the decks write them: time and value of BW2, DONE, SENSE_EN,
    SENSED0..4 and the outputs' common mode less VCM."""
    d = fm.read_columns(path)
    if len(d) != 18:
        raise ValueError(f"{path}: {len(d)} columns, not the 18 of BW2, DONE, SENSE_EN, SENSED0..4 and the "
                         "common mode")
    t, bw2, done, sense_en, cm = d[0], d[1], d[3], d[5], d[17]
    bits = [d[7 + 2 * k] for k in range(5)]
    th = 0.5 * bw2.max()
    up, down = rising(t, bw2, th), falling(t, bw2, th)
    if len(up) != 1 or len(down) > 1 or (down and down[0] < up[0]):
        raise ValueError(f"BW2 rises {len(up)} and falls {len(down)} times, not once and at most once, in "
                         "that order")
    if np.interp(up[0], t, done) < th:
        raise ValueError(f"DONE is low when BW2 rises at {up[0] * 1e6:.3f} us: the change is not after "
                         "calibration")
    checks = [x + SETTLE for x in up + down]
    if down and down[0] < checks[0]:
        raise ValueError(f"BW2 falls {(down[0] - up[0]) * 1e6:.3f} us after it rises, before the rise's check")
    if t[-1] < checks[-1]:
        raise ValueError(f"the record ends at {t[-1] * 1e6:.3f} us, before the last check at "
                         f"{checks[-1] * 1e6:.3f} us")
    return {"t_up": up[0], "t_down": down[0] if down else None,
            "code": code_at(bits, t, up[0] - 10e-9, th),
            "done_falls": len(falling(t, done, th, up[0])),
            "searches": len(rising(t, sense_en, th, up[0])),
            "sensed_changes": sum(crossings(t, b, th, up[0]) for b in bits),
            "cm_up": float(np.interp(checks[0], t, cm)),
            "cm_down": float(np.interp(checks[1], t, cm)) if down else None}


def main(folder):
    print("mode_change_post: reading mode_change_tran.dat", flush=True)
    r = changes(os.path.join(folder, "mode_change_tran.dat"))
    print(f"note: BW2 rises at {r['t_up'] * 1e6:.3f} us"
          + (f" and falls at {r['t_down'] * 1e6:.3f} us" if r["t_down"] is not None else ""))

    # count each condition that fails
    failures = r["done_falls"] + r["searches"] + r["sensed_changes"]
    for name, cm in (("rise", r["cm_up"]), ("fall", r["cm_down"])):
        if cm is not None and abs(cm) > CM_LIMIT:
            print(f"note: common mode {cm * 1e3:+.2f} mV from VCM 5 us after BW2's {name}")
            failures += 1
    print(f"sensed_code = {r['code']}")
    print(f"done_falls = {r['done_falls']}")
    print(f"search_starts = {r['searches']}")
    print(f"sensed_changes = {r['sensed_changes']}")
    print(f"cm_rise_mv = {r['cm_up'] * 1e3:.3f}")
    if r["cm_down"] is not None:
        print(f"cm_fall_mv = {r['cm_down'] * 1e3:.3f}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    fm.run_post(main)
