#!/usr/bin/env python3
"""Long record of the real-number model: its spectrum at each tone against its own AC response."""
import argparse
import math
import os
import sys

import numpy as np

PASSBAND_TOL_DB = 0.05    # gain at a tone inside the edge against the AC's
VECTOR_TOL_DB = -60.0     # |H_record - H_ac| at any tone, against 0 dB
HEADER_KEYS = ("mode", "code", "step_ns", "sample_ns", "edge_hz")


class RecordError(Exception):
    pass


def read_record(path):
    """The header (mode, code, step, sample period, edge), the tones (frequency, amplitude, the AC's complex
    response) and the samples (input, output) of one record from model/tb_long.sv."""
    head, tones, rows = {}, [], []
    with open(path) as fh:
        for number, line in enumerate(fh, 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "#":
                    if len(words) == 3 and words[1] in HEADER_KEYS:
                        head[words[1]] = float(words[2])
                    elif len(words) == 6 and words[1] == "tone":
                        tones.append([float(w) for w in words[2:]])
                    continue
                if len(words) != 2:
                    raise ValueError
                rows.append((float(words[0]), float(words[1])))
            except ValueError:
                raise RecordError(f"{path}:{number}: not a record line: {line.strip()!r}") from None
    missing = [k for k in HEADER_KEYS if k not in head]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} in the header")
    if not tones:
        raise RecordError(f"{path}: no tones")
    if len(rows) < 2:
        raise RecordError(f"{path}: no samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a sample is not a number")
    t = np.array(tones)
    return {
        "path": path,
        "mode": int(head["mode"]),
        "code": int(head["code"]),
        "step_ns": head["step_ns"],
        "sample_s": head["sample_ns"] * 1e-9,
        "edge_hz": head["edge_hz"],
        "f": t[:, 0],
        "amp": t[:, 1],
        "h_ac": t[:, 2] + 1j * t[:, 3],
        "u": data[:, 0],
        "y": data[:, 1],
    }


def analyse(rec):
    """Each tone's response from the record's spectra (Y/U at its bin) against the AC's; the largest output
    bin off the tones, against a tone of the input's amplitude."""
    n = len(rec["u"])
    span = n * rec["sample_s"]
    periods = rec["f"] * span
    if np.any(np.abs(periods - np.round(periods)) > 1e-6):
        raise RecordError(f"{rec['path']}: the record ({span * 1e6:.3f} us) is not whole periods of every tone")
    bins = np.round(periods).astype(int)
    if np.any(bins >= n // 2) or len(set(bins)) != len(bins):
        raise RecordError(f"{rec['path']}: tones above half the sample rate or on one bin")
    u = np.fft.rfft(rec["u"])
    y = np.fft.rfft(rec["y"])
    h = y[bins] / u[bins]
    off = np.ones(len(y), bool)
    off[0] = False
    off[bins] = False
    tone_out = 2 * np.abs(u[bins]).mean() / n
    return {
        "gain_db": 20 * np.log10(np.abs(h)),
        "ac_db": 20 * np.log10(np.abs(rec["h_ac"])),
        "vector_db": 20 * np.log10(np.abs(h - rec["h_ac"])),
        "off_tone_db": 20 * np.log10(2 * np.abs(y[off]).max() / n / tone_out),
        "input_amp": tone_out,
    }


def misses(rec, res):
    """Each tone that misses: inside the edge, its gain off the AC's by more than PASSBAND_TOL_DB; anywhere,
    its response off the AC's by more than VECTOR_TOL_DB."""
    out = []
    for k, f in enumerate(rec["f"]):
        err = res["gain_db"][k] - res["ac_db"][k]
        if f <= rec["edge_hz"] and abs(err) > PASSBAND_TOL_DB:
            out.append(f"{f / 1e3:.0f} kHz: gain {res['gain_db'][k]:.4f} dB, the AC's {res['ac_db'][k]:.4f} dB")
        if res["vector_db"][k] > VECTOR_TOL_DB:
            out.append(f"{f / 1e3:.0f} kHz: off the AC's response by {res['vector_db'][k]:.1f} dB")
    return out


def summary(rec, res):
    inside = rec["f"] <= rec["edge_hz"]
    err = res["gain_db"] - res["ac_db"]
    return {
        "pass_db": float(np.abs(err[inside]).max()) if inside.any() else math.nan,
        "vector_db": float(res["vector_db"].max()),
        "off_tone_db": float(res["off_tone_db"]),
    }


def document(records, results, run, command):
    """doc/model-long.md"""
    modes = ", ".join(f"{r['mode'] + 1} MHz" for r in records)
    first = records[0]
    span_ms = len(first["u"]) * first["sample_s"] * 1e3
    lines = [
        "# Long record through the real-number model",
        "",
        "The real-number model (model/colter_ladder_model.sv) steps the five integrators' state equations "
        f"in time by the trapezoidal rule at {first['step_ns']:g} ns. Each record below drives it with "
        f"{len(first['f'])} tones of {1e3 * first['amp'][0]:g} mV, spread evenly on a log scale from "
        f"{first['f'][0] / 1e3:g} kHz to {first['f'][-1] / 1e6:g} MHz on 1 kHz bins, for {span_ms:g} ms after "
        "the filter has settled, so every tone makes whole periods. The output's spectrum at each tone, over "
        "the input's, is compared with the model's own AC response there (the same admittances at s = jw). "
        "The code is forced and the block figures are the model bench's at tt.",
        "",
        "A tone inside the edge must match the AC's gain within "
        f"{PASSBAND_TOL_DB:g} dB, and every tone must lie within {VECTOR_TOL_DB:g} dB of the AC's complex "
        "response, measured against the passband's 0 dB. The trapezoidal rule maps a frequency f to "
        "tan(pi f h)/(pi h), 0.03 % high at 20 MHz with h = 0.5 ns, which sets the error at the upper tones. "
        "The model is linear and noiseless, so the largest bin off the tones shows only what is left of the "
        "settling and the arithmetic.",
        "",
        f"Run: {run}, `{command}`. This page is written by measure/model_long.py from the run's records.",
        "",
        "## Results",
        "",
        "| mode | code | edge | largest gain error inside the edge | largest error against the AC | "
        "largest bin off the tones | state |",
        "|---|---|---|---|---|---|---|",
    ]
    for rec, res in zip(records, results):
        s = summary(rec, res)
        state = "met" if not misses(rec, res) else "missed"
        lines.append(f"| {rec['mode'] + 1} MHz | {rec['code']} | {rec['edge_hz'] / 1e6:.4f} MHz | "
                     f"{s['pass_db']:.5f} dB | {s['vector_db']:.1f} dB | {s['off_tone_db']:.1f} dBc | {state} |")
    lines += ["", "## Tones", "",
              "Gain from the record and its difference from the AC's gain, in dB, in each mode (" + modes + ").",
              "",
              "| tone | " + " | ".join(f"{r['mode'] + 1} MHz mode | difference" for r in records) + " |",
              "|---" * (1 + 2 * len(records)) + "|"]
    for k, f in enumerate(first["f"]):
        cells = []
        for rec, res in zip(records, results):
            cells.append(f"{res['gain_db'][k]:.4f}")
            cells.append(f"{res['gain_db'][k] - res['ac_db'][k]:+.5f}")
        lines.append(f"| {f / 1e3:g} kHz | " + " | ".join(cells) + " |")
    for rec, res in zip(records, results):
        for m in misses(rec, res):
            lines.append("")
            lines.append(f"Missed in the {rec['mode'] + 1} MHz mode: {m}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("records", nargs="+", help="records written by model/tb_long.sv")
    p.add_argument("--doc", help="the document to write (doc/model-long.md)")
    p.add_argument("--run", default="", help="date and commit of the run, for the document")
    p.add_argument("--command", default="make model-long", help="the command that made the records")
    args = p.parse_args(argv)

    records, results, failed = [], [], False
    for path in args.records:
        print(f"model_long: reading {path}", flush=True)
        rec = read_record(path)
        res = analyse(rec)
        s = summary(rec, res)
        print(f"model_long: {rec['mode'] + 1} MHz mode, code {rec['code']}: gain error inside the edge "
              f"{s['pass_db']:.5f} dB, error against the AC {s['vector_db']:.1f} dB, off the tones "
              f"{s['off_tone_db']:.1f} dBc", flush=True)
        for m in misses(rec, res):
            print(f"model_long: missed, {rec['mode'] + 1} MHz mode: {m}", flush=True)
            failed = True
        records.append(rec)
        results.append(res)
    if len({len(r["f"]) for r in records}) != 1 or any(np.any(r["f"] != records[0]["f"]) for r in records):
        raise RecordError("the records have different tones")
    if args.doc:
        with open(args.doc, "w") as fh:
            fh.write(document(records, results, args.run, args.command))
        print(f"model_long: wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError) as e:
        sys.exit(f"model_long: {e}")
