import pytest

from texel_gauge import capacitors
from texel_gauge.measure import MeasurementError

ROOT = capacitors.ROOT


def write_header(tmp_path, section):
    header = tmp_path / "header.spice"
    header.write_text(
        "* corner\n"
        f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {section}\n".replace(
            "$PDK_ROOT", str(capacitors.Path(__import__("os").environ["PDK_ROOT"]))
        )
    )
    return header


def leaf_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "lvfia1.sp").read_text() + (ROOT / "circuits" / "lvfia2.sp").read_text())
    return netlist


@pytest.mark.parametrize("section, density", [("cap_typ", 1.5e-15), ("cap_wcs", 1.65e-15), ("cap_bcs", 1.35e-15)])
def test_area_density_follows_the_corner(tmp_path, section, density):
    assert capacitors.area_density(write_header(tmp_path, section)) == pytest.approx(density, rel=1e-12)


def test_wrapped_header_is_followed(tmp_path):
    inner = write_header(tmp_path, "cap_wcs")
    wrapper = tmp_path / "params_header.spice"
    wrapper.write_text(f".include {inner}\n.param fs=2e6\n")
    assert capacitors.area_density(wrapper) == pytest.approx(1.65e-15, rel=1e-12)


def test_loop_ratios_of_the_design(tmp_path):
    loop = capacitors.loop_capacitors(write_header(tmp_path, "cap_typ"), leaf_netlist(tmp_path))
    # equal units give exact ratios, and the small cd2 square carries more sidewall per area
    assert loop["a1"] == pytest.approx(0.2, rel=1e-12)
    assert loop["a2"] == pytest.approx(0.25, rel=1e-12)
    assert 0.199 < loop["b"] < 0.2
    assert loop["cs1"] == pytest.approx(1.5e-15 * 36.4**2 + 40e-18 * 4 * 36.4, rel=1e-12)
    assert loop["ci1"] == pytest.approx(5 * loop["cs1"], rel=1e-12)
    assert loop["az1"] == pytest.approx(loop["cs1"], rel=1e-12)


def test_a_changed_capacitor_reaches_the_ratio(tmp_path):
    text = (ROOT / "circuits" / "integrator1.sp").read_text()
    changed = tmp_path / "integrator1.sp"
    changed.write_text(text.replace("XCIP5 cxp cyp cap_cmim w=36.4u l=36.4u\n", ""))
    loop = capacitors.loop_capacitors(write_header(tmp_path, "cap_typ"), leaf_netlist(tmp_path), integrator1=changed)
    assert loop["a1"] == pytest.approx(0.25, rel=1e-12)


def test_missing_capacitor_or_cell_fails(tmp_path):
    header = write_header(tmp_path, "cap_typ")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits" / "lvfia1.sp").read_text())
    with pytest.raises(MeasurementError):
        capacitors.loop_capacitors(header, netlist)
    empty = tmp_path / "integrator2.sp"
    empty.write_text(".subckt integrator2 a b\n.ends integrator2\n")
    with pytest.raises(MeasurementError):
        capacitors.loop_capacitors(header, leaf_netlist(tmp_path), integrator2=empty)


def test_cff_is_read_from_its_top_plate(tmp_path):
    # a cff hung from its own side's plate still reads, so a model run of that circuit can fail
    text = (ROOT / "circuits" / "integrator1.sp").read_text()
    changed = tmp_path / "integrator1.sp"
    changed.write_text(text.replace("XCFP cfp sn cap_cmim", "XCFP cfp sp cap_cmim"))
    loop = capacitors.loop_capacitors(write_header(tmp_path, "cap_typ"), leaf_netlist(tmp_path), integrator1=changed)
    assert loop["cff"] == pytest.approx(1.5e-15 * 32.6**2 + 40e-18 * 4 * 32.6, rel=1e-12)
