import os
import subprocess
import sys
from pathlib import Path

import pytest

from texel_gauge import coupling
from texel_gauge.coupling import NetlistError

ROOT = Path(__file__).resolve().parent.parent

HEADER = """\
* lvfia1 extracted, hand case
.include kit_models_not_present.lib
.subckt lvfia1 xp xn yp yn vdd vss refp refn vcm res res_b amp amp_b
+ rst rst_b az az_b
XM1P pdrain_p pgate_p rtop vdd sg13_lv_pmos w=20u l=0.5u
XM1N pdrain_n pgate_n rtop vdd sg13_lv_pmos w=20u l=0.5u
XM2P ndrain_p ngate_p rbot vss sg13_lv_nmos w=8u l=2u
XM2N ndrain_n ngate_n rbot vss sg13_lv_nmos w=8u l=2u
"""

KNOWN = HEADER + """\
R1 amp amp__1 12.5
C1 pgate_p amp 0.5f
C2 amp__1 pgate_p 0.25fF
C3 pgate_n amp
* split by hand
+ 0.5f $ continued value
C4 AZ_B xn 1.5e-16
c5 xp az_b c=0.2f tc1=0
C6 ngate_p rst 2e-4p
C7 ngate_n rst 1e-7n ; nano
C8 ngate_n rst_b 0.3f **FLOATING
C9 pgate_p vss 12f
C10 xp pgate_p 2p
.ends lvfia1
"""

# pgate amp_b and xn tr_b are the values under test
UNEQUAL = HEADER + """\
C1 pgate_p amp_b {p}f
C2 pgate_n amp_b {n}f
C3 ngate_p az 0.1f
C4 ngate_n az 0.1f
C5 xn tr_b 0.05f
.ends
"""

TWO_CELLS = """\
.subckt other xp xn amp
C1 pgate_p amp 5f
C2 pgate_n amp 1f
C3 ngate_p amp 1f
C4 ngate_n amp 1f
.ends other
.subckt lvfia1 xp xn amp
XM1P pdrain_p pgate_p rtop vdd sg13_lv_pmos w=20u l=0.5u
C1 pgate_p amp 0.3f
C2 pgate_n amp 0.2f
C3 ngate_p amp 0.1f
C4 ngate_n amp 0.1f
.ends lvfia1
"""


def write(tmp_path, text, name="lvfia1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(*args, netlist=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run(
        [sys.executable, "-m", "texel_gauge.coupling", *map(str, args)],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def printed(stdout):
    out = {}
    for line in stdout.splitlines():
        key, _, value = line.partition(" = ")
        out[key] = float(value)
    return out


# known answer

def test_known_answer(tmp_path):
    result = coupling.figures(*coupling.read_subcircuit(write(tmp_path, KNOWN)))
    assert result["coupling_pgate_p_amp_ff"] == pytest.approx(0.75)
    assert result["coupling_pgate_n_amp_ff"] == pytest.approx(0.5)
    assert result["coupling_diff_pgate_amp_ff"] == pytest.approx(0.25)
    assert result["coupling_xp_az_b_ff"] == pytest.approx(0.2)
    assert result["coupling_xn_az_b_ff"] == pytest.approx(0.15)
    assert result["coupling_diff_x_az_b_ff"] == pytest.approx(0.05)
    assert result["coupling_ngate_p_rst_ff"] == pytest.approx(0.2)
    assert result["coupling_ngate_n_rst_ff"] == pytest.approx(0.1)
    assert result["coupling_diff_ngate_rst_ff"] == pytest.approx(0.1)
    assert result["coupling_ngate_n_rst_b_ff"] == pytest.approx(0.3)
    assert result["coupling_diff_ngate_rst_b_ff"] == pytest.approx(-0.3)
    assert result["coupling_pgate_p_res_ff"] == 0.0
    assert result["coupling_max_diff_ff"] == pytest.approx(0.3)
    assert list(result)[-1] == "coupling_max_diff_ff"
    assert len(result) == 6 * 8 + 3 * 8 + 1


def test_caps_add_in_either_order(tmp_path):
    caps = coupling.read_capacitors(write(tmp_path, KNOWN))
    assert coupling.coupling(caps, "pgate_p", "amp") == pytest.approx(0.75e-15)
    assert coupling.coupling(caps, "amp", "pgate_p") == pytest.approx(0.75e-15)
    assert coupling.coupling(caps, "pgate_p", "xp") == pytest.approx(2e-12)
    assert coupling.coupling(caps, "pgate_p", "vss") == pytest.approx(12e-15)
    assert frozenset(("amp", "amp__1")) not in caps


def test_command_prints_the_known_answer(tmp_path):
    result = run(write(tmp_path, KNOWN))
    assert result.returncode == 0, result.stderr
    out = printed(result.stdout)
    assert out["coupling_pgate_p_amp_ff"] == pytest.approx(0.75)
    assert out["coupling_max_diff_ff"] == pytest.approx(0.3)
    assert result.stdout.splitlines()[-1] == "coupling_max_diff_ff = 0.3000"


def test_netlist_from_the_environment(tmp_path):
    result = run(netlist=write(tmp_path, KNOWN))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["coupling_max_diff_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("text, farads", [
    ("0.5f", 0.5e-15), ("0.5fF", 0.5e-15), ("2PF", 2e-12), ("1.5e-16", 1.5e-16),
    ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("6meg", 6e6), ("7k", 7e3), (".25p", 0.25e-12),
])
def test_si_suffixes(text, farads):
    assert coupling.quantity(text) == pytest.approx(farads)


# unequal partners

@pytest.mark.parametrize("p, n, sign", [(0.9, 0.6, 1.0), (0.6, 0.9, -1.0)])
def test_unequal_partners_in_both_orders(tmp_path, p, n, sign):
    result = coupling.figures(*coupling.read_subcircuit(write(tmp_path, UNEQUAL.format(p=p, n=n))))
    assert result["coupling_diff_pgate_amp_b_ff"] == pytest.approx(sign * 0.3)
    assert result["coupling_max_diff_ff"] == pytest.approx(0.3)
    assert result["coupling_diff_ngate_az_ff"] == pytest.approx(0.0)
    assert result["coupling_diff_x_tr_b_ff"] == pytest.approx(-0.05)


def test_neighbour_lines_join_only_when_present(tmp_path):
    with_neighbour = coupling.figures(*coupling.read_subcircuit(write(tmp_path, UNEQUAL.format(p=1, n=1))))
    assert "coupling_xn_tr_b_ff" in with_neighbour
    assert not any(key.endswith("_xh_ff") for key in with_neighbour)
    without = coupling.figures(*coupling.read_subcircuit(write(tmp_path, KNOWN)))
    assert not any("_tr" in key for key in without)


# failures

GARBLED = {
    "bad value": KNOWN.replace("C6 ngate_p rst 2e-4p", "C6 ngate_p rst 2e-4q"),
    "too few fields": KNOWN.replace("C9 pgate_p vss 12f", "C9 pgate_p 12f"),
    "too many fields": KNOWN.replace("C9 pgate_p vss 12f", "C9 pgate_p vss 12f 3f"),
    "bad c=": KNOWN.replace("c=0.2f", "c=fast"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, case):
    path = write(tmp_path, GARBLED[case])
    with pytest.raises(NetlistError):
        coupling.read_subcircuit(path)
    result = run(path)
    assert result.returncode != 0
    assert "coupling_max_diff_ff" not in result.stdout
    assert result.stdout == ""
    assert "lvfia1.spice:" in result.stderr


def test_missing_node_fails(tmp_path):
    text = "\n".join(line for line in KNOWN.splitlines() if "ngate_n" not in line) + "\n"
    result = run(write(tmp_path, text))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngate_n" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_no_netlist_given_fails():
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_subcircuit_fails(tmp_path):
    result = run(write(tmp_path, KNOWN), "--cell", "lvfia2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "lvfia2" in result.stderr


def test_subcircuit_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in KNOWN.splitlines() if not line.lower().startswith(("c", "+"))) + "\n"
    with pytest.raises(NetlistError, match="no capacitor"):
        coupling.read_subcircuit(write(tmp_path, text))


def test_absent_switched_net_reads_zero(tmp_path):
    text = KNOWN.replace(" res res_b", " res_b")
    caps, nodes = coupling.read_subcircuit(write(tmp_path, text))
    assert "res" not in nodes
    assert coupling.figures(caps, nodes)["coupling_xp_res_ff"] == 0.0


# subcircuit selection

def test_lvfia1_is_chosen_from_two_subcircuits(tmp_path):
    path = write(tmp_path, TWO_CELLS)
    result = run(path)
    assert result.returncode == 0, result.stderr
    out = printed(result.stdout)
    assert out["coupling_pgate_p_amp_ff"] == pytest.approx(0.3)
    assert out["coupling_diff_pgate_amp_ff"] == pytest.approx(0.1)

    result = run(path, "--cell", "other")
    assert result.returncode == 0, result.stderr
    out = printed(result.stdout)
    assert out["coupling_pgate_p_amp_ff"] == pytest.approx(5.0)
    assert out["coupling_max_diff_ff"] == pytest.approx(4.0)


def test_subcircuit_found_through_an_include(tmp_path):
    write(tmp_path, KNOWN, "cells.spice")
    top = write(tmp_path, "* top\n.include cells.spice\n.subckt other a b\nC1 a b 1f\n.ends\n", "top.spice")
    assert coupling.figures(*coupling.read_subcircuit(top))["coupling_max_diff_ff"] == pytest.approx(0.3)
