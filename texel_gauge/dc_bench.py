"""Whole-modulator DC run: transistor core, synthesised phase generator through d_cosim."""

import argparse
import os
import sys
import resource
from pathlib import Path

import numpy as np

from texel_gauge import measure, spice

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "logic" / "phase_gen.vvp"
PHASES = ["x1h", "tr1", "res1", "amp1", "rst1", "az1", "x2h", "tr2", "res2", "amp2", "rst2", "az2", "cmp", "clr"]
PROBES = ["bit", "ph_cmp", "ph_res1", "xcore.y1p", "xcore.y1n", "xcore.y2p", "xcore.y2n"]
FULL_SCALE = 0.6
R_SOURCE = 100.0
R_REF = 100.0
EN_CYCLES = 8

# a 256-sample run must fit about 20 minutes of one core, see the README
MAX_STEP_SLOTS = 1 / 5
RELTOL = 1e-3


def deck(header, netlist, fs, dcin, vdd, samples, vvp=VVP, output="waves.txt", max_step_slots=MAX_STEP_SLOTS, reltol=RELTOL):
    tclk = 1.0 / (16 * fs)
    t_en = EN_CYCLES * tclk + tclk / 2
    t_stop = t_en + (samples + 2) * 16 * tclk
    vin = dcin * FULL_SCALE
    lines = [
        f"texel-gauge modulator, dc input {dcin:+.3f} FS, fs {fs:g} Hz",
        f".include {header}",
        f".include {netlist}",
        f".option reltol={reltol:g}",
        "",
        "* supplies and references through their source resistance",
        f"vsup vdd_src 0 {vdd}",
        "rsup vdd_src vdd 1",
        "vrefp refp_src 0 {vrefp}",
        f"rrefp refp_src refp {R_REF}",
        "vrefn refn_src 0 {vrefn}",
        f"rrefn refn_src refn {R_REF}",
        "",
        "* differential input around 0.5 V",
        f"vinp inp_src 0 {0.5 + vin / 2:.6f}",
        f"vinn inn_src 0 {0.5 - vin / 2:.6f}",
        f"rinp inp_src inp {R_SOURCE}",
        f"rinn inn_src inn {R_SOURCE}",
        "",
        "* phase generator, synthesised netlist in icarus",
        *cosim_lines(tclk, t_en, vdd, vvp, fs > 1e6),
        "",
        "xcore inp inn bit vdd 0 refp refn "
        + " ".join(f"ph_{name}" for name in PHASES)
        + " modulator_core",
        "xbitload bit 0 cparasitic c=10f",
        "",
        ".save " + " ".join(f"v({node})" for node in PROBES),
        f".tran {tclk * max_step_slots:.4g} {t_stop:.6g} 0 {tclk * max_step_slots:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {output} " + " ".join(f"v({node})" for node in PROBES),
        "rusage totiter traniter tranpoints",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosim_lines(tclk, t_en, vdd, vvp, fast):
    """Digital clock and enable into the synthesised phase generator, phases bridged to analog.

    en is requested before t_en and launched by a register on the falling clk edge,
    as the system drives it.
    """
    digital = " ".join(f"d_{name}" for name in PHASES)
    analog = " ".join(f"ph_{name}" for name in PHASES)
    return [
        f".model phase_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p",
        "aclock 0 dclk clock_model",
        f".model clock_model d_osc cntl_array=[-1 1] freq_array=[{1 / tclk:.8g} {1 / tclk:.8g}]"
        " duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p",
        f"ven_request en_request 0 pwl(0 0 {t_en - tclk / 2:.6g} 0 {t_en - tclk / 2 + 0.2e-9:.6g} {vdd})",
        "aen_bridge [en_request] [en_level] bridge_in",
        f".model bridge_in adc_bridge in_low={0.3 * vdd:.3f} in_high={0.7 * vdd:.3f} rise_delay=10p fall_delay=10p",
        "aclock_inv dclk dclk_b clock_inverter",
        ".model clock_inverter d_inverter rise_delay=10p fall_delay=10p",
        "aen_reg en_level dclk_b null null den den_b en_register",
        ".model en_register d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0",
        "afs_sel dfs_sel fs_model",
        f".model fs_model {'d_pullup' if fast else 'd_pulldown'}",
        f"agen [dclk den dfs_sel] [{digital}] phase_logic",
        f"aphases [{digital}] [{analog}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p",
    ]


def read_waves(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise measure.MeasurementError(f"{path} holds {data.shape} values, {2 * count} columns expected")
    t = data[:, 0]
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(PROBES)}


def figures(t, waves, fs, dcin, vdd, samples=256):
    """DC error and held integrator peaks from one run."""
    tclk = 1.0 / (16 * fs)
    half = vdd / 2
    strobes, after = [], 0.0
    while True:
        try:
            edge = measure.crossing(t, waves["ph_cmp"], half, after, rising=True)
        except measure.MeasurementError:
            break
        strobes.append(edge)
        after = edge + tclk
    holds1, after = [], 0.0
    while True:
        try:
            edge = measure.crossing(t, waves["ph_res1"], half, after, rising=True)
        except measure.MeasurementError:
            break
        holds1.append(edge)
        after = edge + tclk
    strobes = np.array(strobes)
    if strobes.size < samples + 1:
        raise measure.MeasurementError(f"{strobes.size} comparator strobes, {samples + 1} needed")

    # each decision is read a slot before the following strobe
    bit_times = strobes[1 : samples + 1] - tclk / 2
    bits = measure.bits_from_levels(measure.sample(t, waves["bit"], bit_times), vdd)

    y1 = measure.sample(t, waves["xcore.y1p"] - waves["xcore.y1n"], np.array(holds1[: samples]) + tclk / 2)
    y2 = measure.sample(t, waves["xcore.y2p"] - waves["xcore.y2n"], strobes[:samples] + tclk / 2)
    # a short timing run keeps the same share of discarded samples
    discard = 32 * samples // 256
    return {
        "error_pct": abs(measure.dc_error_pct(bits, dcin, discard, samples)),
        "error_signed_pct": measure.dc_error_pct(bits, dcin, discard, samples),
        "mean_fs": measure.weighted_mean(bits, discard, samples),
        "int1_peak_mv": 1e3 * measure.held_peak(y1),
        "int2_peak_mv": 1e3 * measure.held_peak(y2),
    }


def run(header, netlist, folder, fs, dcin, vdd, samples):
    folder = Path(folder)
    text = deck(header, netlist, fs, dcin, vdd, samples)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(text, folder, name="dc")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    waves = folder / "waves.txt"
    if not waves.exists():
        raise RuntimeError("ngspice wrote no waveform file")
    t, values = read_waves(waves, len(PROBES))
    result = figures(t, values, fs, dcin, vdd, samples=samples)
    stats = spice.figures(log)
    tclk = 1.0 / (16 * fs)
    result["cpu_s"] = cpu
    result["points_per_clk"] = stats["Transient timepoints"] / (t[-1] / tclk)
    result["newton_per_point"] = stats["Transient iterations"] / stats["Transient timepoints"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--fs", type=float, default=2e6)
    parser.add_argument("--dcin", type=float, default=0.3)
    args = parser.parse_args(argv)

    env = os.environ
    if args.corner:
        folder = ROOT / "build" / "run" / f"{args.corner}_fs{args.fs:g}_dcin{args.dcin:+g}_n{args.samples}"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text(spice.header(args.corner) + f".param fs={args.fs} dcin={args.dcin}\n")
        netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp"))))
        fs, dcin, vdd = args.fs, args.dcin, spice.CORNERS[args.corner]["vdd"]
    else:
        try:
            folder = env["SIGNOFF_DIR"]
            header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
            fs, dcin, vdd = float(env["SIGNOFF_FS"]), float(env["SIGNOFF_DCIN"]), float(env["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"dc bench: {missing} is not set")

    result = run(header, netlist, folder, fs, dcin, vdd, args.samples)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
