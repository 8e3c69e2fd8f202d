#!/usr/bin/env python3
"""table: the rows of the benches' `signoff sim` runs (make benches) in one table, build/table.md.

A bench with no run folder is listed as not run, and the script ends non-zero."""
import glob
import os
import re
import sys


def benches(config):
    with open(config) as f:
        return re.findall(r'^\[\[bench\]\]\s*\nname\s*=\s*"([^"]+)"', f.read(), flags=re.M)


def main(config):
    name = os.path.splitext(os.path.basename(config))[0]
    out = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Bench |",
           "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for b in benches(config):
        path = f"build/signoff/{name}.sim.{b}/spec/table.md"
        if not os.path.exists(path):
            missing.append(b)
            continue
        with open(path) as f:
            rows = [line.rstrip("\n") for line in f if line.startswith("|")][2:]
        out += [r + f" {b} |" for r in rows]
    text = "\n".join(out) + "\n"
    if missing:
        text += "\nnot run: " + ", ".join(missing) + "\n"
    os.makedirs("build", exist_ok=True)
    with open("build/table.md", "w") as f:
        f.write(text)
    print(text, end="")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "signoff/ladder.toml"))
