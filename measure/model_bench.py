#!/usr/bin/env python3
"""Model bench: the real-number model against the transistors at one corner."""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RC_CODE = 12  # the reset code: the RC product is measured there, the model's t(code) carries it to others
SHUNTS = ("fix", "bits", "twin")  # the virtual grounds' shunts: code 0, added at code 31, added with BW2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def figures(text):
    """{name: value} of every "name = number" line; the last one of a name wins."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def need(figs, names, where):
    missing = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise BenchError(f"{where}: no figure {', '.join(missing)}")
    return [figs[n] for n in names]


def deck_text(deck, header, netlist, code, root):
    """A bench deck made runnable: its title, the corner's header, the cells, the code, then its body with
    the project's spice/ includes made absolute."""
    lines = deck.splitlines()
    body = [re.sub(r"^\.include spice/", f".include {root}/spice/", line) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param code={code}"] + body) + "\n"


def run_deck(name, folder, header, netlist, code):
    """benches/NAME.sp with the corner's header, the cells and the code, run by ngspice in folder."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as fh:
        text = deck_text(fh.read(), header, netlist, code, ROOT)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    text = open(log).read()
    if rc != 0 or re.search(r"^\s*Error", text, re.M):
        raise BenchError(f"ngspice {name} failed (exit {rc}): {log}")
    return figures(text)


def run_model(folder, figs):
    """The model (Icarus) with the block figures {tb_corner parameter: value}: its sensed code and its edges
    there in the 1 and 2 MHz modes."""
    vvp = os.path.join(folder, "tb_corner.vvp")
    cmd = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", vvp] + [
        f"-Ptb_corner.{k}={v:.9e}" for k, v in figs.items()] + [
        os.path.join(ROOT, "model", "colter_ladder_model.sv"),
        os.path.join(ROOT, "logic", "trim_sar.sv"),
        os.path.join(ROOT, "model", "tb_corner.sv")]
    log = os.path.join(folder, "model.log")
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT)
        if rc == 0:
            rc = subprocess.call(["vvp", "-n", vvp], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    if rc != 0:
        raise BenchError(f"the model's run failed (exit {rc}): {log}")
    code, edge, edge2 = need(figures(open(log).read()), ["model_code", "model_edge_hz", "model_edge2_hz"], "model")
    return int(code), edge, edge2


def transistor_edge(path, what):
    f, g = fm.read_columns(path)[:2]
    hz = fm.edge_hz(f, g)
    if hz is None:
        raise BenchError(f"the transistor filter has no edge {what}")
    return hz


def opamp_fit(a0_db, inv_re, inv_im, f_hz):
    """omega_t and omega_2 (rad/s) of 1/A = 1/A0 + s/omega_t + (s/omega_2)^2 that give the op-amp's measured
    1/A = inv_re + j inv_im at f_hz, its DC gain a0_db kept."""
    w = 2 * math.pi * f_hz
    lag = 10 ** (-a0_db / 20) - inv_re
    if inv_im <= 0 or lag <= 0:
        raise BenchError(f"the op-amp's 1/A at {f_hz / 1e6:g} MHz ({inv_re:.4g} {inv_im:+.4g}j) has no lag to fit "
                         f"against its DC gain {a0_db:.2f} dB")
    return w / inv_im, w / math.sqrt(lag)


def edge_error_pct(model_hz, transistor_hz):
    return 100.0 * (model_hz - transistor_hz) / transistor_hz


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # block runs
    print("model_bench: block runs", file=sys.stderr)
    blk = run_deck("model_blocks", folder, header, netlist, RC_CODE)
    (a0_db, ft_hz, inv_re, inv_im, tau_ns, rc_rho, tsw_ns, a0_2_db, ft2_hz, inv2_re, inv2_im, ron_twin, tjoint_ns,
     tau2_ns) = need(blk, ["a0_db", "ft_hz", "inv_re", "inv_im", "tau_lead_ns", "rc_rho", "tau_sw_ns", "a0_2_db",
                           "ft2_hz", "inv2_re", "inv2_im", "ron_twin", "tau_joint_ns", "tau_lead2_ns"], "model_blocks")
    wt, w2 = opamp_fit(a0_db, inv_re, inv_im, 1e6)
    wt_2, w2_2 = opamp_fit(a0_2_db, inv2_re, inv2_im, 2e6)
    (vos_mv,) = need(run_deck("model_cmp", folder, header, netlist, 0), ["cmp_offset_mv"], "model_cmp")
    vgnd = run_deck("model_vgnd", folder, header, netlist, RC_CODE)
    shunts = {f"CVG_{part.upper()}{i}": 1e-15 * v for part in SHUNTS for i, v in enumerate(
        need(vgnd, [f"cvg_{part}_{i}" for i in range(1, 6)], "model_vgnd"), 1)}

    # the model: calibration, then its edges at the sensed code
    print("model_bench: the model", file=sys.stderr)
    code, model_hz, model2_hz = run_model(folder, {
        "RC_RHO": rc_rho, "A0_DB": a0_db, "WT": wt, "W2": w2, "TAU_LEAD": tau_ns * 1e-9, "VOS_CMP": vos_mv * 1e-3,
        "TAU_SW": tsw_ns * 1e-9, "A0_2_DB": a0_2_db, "WT_2": wt_2, "W2_2": w2_2, "RON_TWIN": ron_twin,
        "TAU_LEAD2": tau2_ns * 1e-9, "TAU_JOINT": tjoint_ns * 1e-9, **shunts})

    # the transistors at the same code, in both modes
    print(f"model_bench: the transistor ladder at code {code}", file=sys.stderr)
    run_deck("model_ladder", folder, header, netlist, code)
    tr_hz = transistor_edge(os.path.join(folder, "ladder_ac.dat"), f"at code {code}")
    tr2_hz = transistor_edge(os.path.join(folder, "ladder_ac2.dat"), f"at code {code} with BW2 high")

    print(f"rc_rho = {rc_rho:.5f}")
    print(f"a0_db = {a0_db:.3f}")
    print(f"ft_mhz = {ft_hz / 1e6:.4f}")
    print(f"ft_edge_mhz = {wt / 2 / math.pi / 1e6:.4f}")
    print(f"f2_mhz = {w2 / 2 / math.pi / 1e6:.4f}")
    print(f"a0_2_db = {a0_2_db:.3f}")
    print(f"ft2_mhz = {ft2_hz / 1e6:.4f}")
    print(f"ft2_edge_mhz = {wt_2 / 2 / math.pi / 1e6:.4f}")
    print(f"f2_2_mhz = {w2_2 / 2 / math.pi / 1e6:.4f}")
    print(f"tau_lead_ns = {tau_ns:.4f}")
    print(f"tau_sw_ns = {tsw_ns:.4f}")
    print(f"ron_twin_pct = {100 * ron_twin:.4f}")
    print(f"tau_lead2_ns = {tau2_ns:.4f}")
    print(f"tau_joint_ns = {tjoint_ns:.4f}")
    print(f"cmp_offset_mv = {vos_mv:.3f}")
    for part in SHUNTS:
        for i in range(1, 6):
            print(f"cvg_{part}_{i}_ff = {1e15 * shunts[f'CVG_{part.upper()}{i}']:.1f}")
    print(f"code = {code}")
    print(f"model_edge_mhz = {model_hz / 1e6:.5f}")
    print(f"transistor_edge_mhz = {tr_hz / 1e6:.5f}")
    print(f"edge_error_pct = {edge_error_pct(model_hz, tr_hz):.3f}")
    print(f"model_edge2_mhz = {model2_hz / 1e6:.5f}")
    print(f"transistor_edge2_mhz = {tr2_hz / 1e6:.5f}")
    print(f"edge2_error_pct = {edge_error_pct(model2_hz, tr2_hz):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as e:
        sys.exit(f"model_bench: {e}")
