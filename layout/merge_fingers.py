#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist merged into one device each.

Magic writes every finger of a drawn transistor as its own device: the ota's 184 against 40 in its
schematic. Fingers on the same four nets with the same sizes and junction areas are one device with
mult=N, as a PEX tool's parallel-device reduction writes them. The kit scales each device's mismatch by
1/sqrt(l*w*mult), so the merged device has the spread of the fingers' mean. Capacitors, resistors and
every other line pass unchanged.

    python3 layout/merge_fingers.py build/extracted/ota.spice build/layout/ota_merged.spice
"""
import sys


def finger_key(fields):
    """The merge key of one MOSFET line, with drain and source in a fixed order (the model is symmetric);
    None for a line that is not a MOSFET."""
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise ValueError(f"{name}: parameter '{item}' is not key=value")
        params[key.lower()] = value
    if "mult" in params or "m" in params:
        raise ValueError(f"{name}: already has a multiplier")
    missing = [k for k in ("w", "l", "ad", "as", "pd", "ps") if k not in params]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)}")
    side_d = (drain, params.pop("ad"), params.pop("pd"))
    side_s = (source, params.pop("as"), params.pop("ps"))
    if side_d > side_s:
        side_d, side_s = side_s, side_d
    return (model, gate, bulk, side_d, side_s, tuple(sorted(params.items())))


def device_line(name, key, count):
    model, gate, bulk, side_d, side_s, params = key
    rest = " ".join(f"{k}={v}" for k, v in params)
    return (f"{name} {side_d[0]} {gate} {side_s[0]} {bulk} {model} ad={side_d[1]} pd={side_d[2]} "
            f"as={side_s[1]} ps={side_s[2]} {rest} m={count} mult={count}")


def merge(lines):
    """The netlist's lines with each subcircuit's parallel fingers merged; the merged device takes its
    first finger's name and place. Returns the lines and (fingers, devices) counted."""
    out, first, counts = [], {}, {}
    fingers = devices = 0
    for line in lines:
        fields = line.split()
        if line.startswith("+"):
            raise ValueError(f"continuation line not read: {line.strip()}")

        # a subcircuit's end: its devices are written where their first fingers stood
        if fields and fields[0].lower() == ".ends":
            for index, key in first.values():
                out[index] = device_line(out[index], key, counts[key])
            devices += len(first)
            first, counts = {}, {}
            out.append(line)
            continue

        key = finger_key(fields) if fields and fields[0][0] in "Xx" else None
        if key is None:
            out.append(line)
            continue
        fingers += 1
        if key not in first:
            first[key] = (len(out), key)
            counts[key] = 0
            out.append(fields[0])
        counts[key] += 1
    if first:
        raise ValueError("devices after the last .ends")
    return out, (fingers, devices)


def main(source, target):
    with open(source) as fh:
        lines = fh.read().splitlines()
    out, (fingers, devices) = merge(lines)
    with open(target, "w") as fh:
        fh.write("\n".join(out) + "\n")
    print(f"merge_fingers: {source}: {fingers} fingers into {devices} devices, {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as err:
        sys.exit(f"merge_fingers: {err}")
