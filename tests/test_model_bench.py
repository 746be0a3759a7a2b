# ============================================================================
# test_model_bench.py   Known-answer tests of the model bench's readings
# ============================================================================

import pytest

from model import bench

COMP3 = """
.subckt comp3 avdd vss run fb inn vc
XR1 fb inn vss rppd w=1u l=773.58u m=1 b=0
XR4 inn vss vss rppd w=1u l=773.58u m=1 b=0
XR3 fb z3 vss rppd w=1u l=17.22u m=1 b=0
XC3 inn z3 cap_cmim w=65.57u l=65.57u m=1
XR2 vc z2 vss rppd w=1u l=262.06u m=1 b=0
XC1 z2 inn cap_cmim w=55.98u l=55.98u m=4
XC2 inn vc cap_cmim w=18.62u l=18.62u m=1
XM3 vc runb inn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XC4 fb vss cparasitic C=30f
.ends comp3
"""


def test_network_elements_are_the_kit_resistors_and_capacitors():
    elements = bench.network_elements(COMP3)
    assert [name for name, *_ in elements] == ["XR1", "XR4", "XR3", "XC3", "XR2", "XC1", "XC2"]
    assert elements[3][1:4] == ("inn", "z3", "cap_cmim")


def values(swap=False):
    table = {"XR1": ("fb", "inn", "rppd", 200e3), "XR4": ("inn", "vss", "rppd", 210e3),
             "XR3": ("fb", "z3", "rppd", 4.5e3), "XC3": ("inn", "z3", "cap_cmim", 6.4e-12),
             "XR2": ("vc", "z2", "rppd", 68e3), "XC1": ("z2", "inn", "cap_cmim", 18.8e-12),
             "XC2": ("inn", "vc", "cap_cmim", 0.52e-12)}
    if swap:
        table = {name: (minus, plus, kind, value) for name, (plus, minus, kind, value) in table.items()}
    return table


@pytest.mark.parametrize("swap", [False, True])
def test_assemble_network_maps_each_element(swap):
    network = bench.assemble_network(values(swap))
    assert network.r1 == 200e3 and network.r_bottom == 210e3
    assert network.r3 == 4.5e3 and network.c3 == 6.4e-12
    assert network.r2 == 68e3 and network.c1 == 18.8e-12
    assert network.c2 == 0.52e-12


def test_parallel_capacitors_add():
    table = values()
    table["XC1b"] = ("inn", "z2", "cap_cmim", 1.2e-12)
    assert bench.assemble_network(table).c1 == pytest.approx(20e-12)


def test_parallel_resistors_combine():
    table = values()
    table["XR1b"] = ("inn", "fb", "rppd", 200e3)
    assert bench.assemble_network(table).r1 == pytest.approx(100e3)


def test_missing_element_fails():
    table = values()
    del table["XC2"]
    with pytest.raises(SystemExit):
        bench.assemble_network(table)


def test_printed_reads_the_figure_and_fails_on_garble():
    assert bench.printed("r_high = 5.962e-01\n", "r_high") == pytest.approx(0.5962)
    with pytest.raises(SystemExit):
        bench.printed("r_high = nan-ish\n", "r_low")


# ----------------------------------------------------------------------------
# Project decks written in place
# ----------------------------------------------------------------------------

def test_inlined_writes_nested_includes_and_root(tmp_path):
    (tmp_path / "common").mkdir()
    (tmp_path / "common" / "inner.spice").write_text("* inner\n.include common/leaf.spice\nr1 a b 1k\n")
    (tmp_path / "common" / "leaf.spice").write_text("a1 [x] [y] model_$ROOT\n")
    (tmp_path / "deck.sp").write_text("title\n.include common/inner.spice\nv1 a 0 1\n.end\n")
    text = bench.inlined(tmp_path / "deck.sp", tmp_path)
    assert text.splitlines() == ["title", "* inner", f"a1 [x] [y] model_{tmp_path}", "r1 a b 1k",
                                 "v1 a 0 1"]


def test_inlined_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include spice/missing.spice\n.end\n")
    with pytest.raises(SystemExit):
        bench.inlined(tmp_path / "deck.sp", tmp_path)


# ----------------------------------------------------------------------------
# Modulator from the balance and chop figures
# ----------------------------------------------------------------------------

CHOP = {"cross_delay_ns": 2.0, "chop_delay_ns": 1.5, "vs_transition_nvs": 0.1, "d_ns": 0.5,
        "td_ns": 0.4, "vs_b_offset_nvs": 0.2}


def balance(ab16=1.0, ab18=-0.5):
    figures = {"top_v": 1.8, "vpp15_mv": 940.0, "vpp16_mv": 941.0, "vpp17_mv": 942.0, "vpp18_mv": 943.0,
               "ab_n15_pct": 0.0, "ab_n16_pct": ab16, "ab_n17_pct": 0.0, "ab_n18_pct": ab18}
    return figures


def test_modulator_takes_ramp_and_ab_per_period():
    modulator = bench.modulator_from(balance(), CHOP)
    assert modulator.vpp[15] == pytest.approx(0.940) and modulator.vpp[18] == pytest.approx(0.943)
    assert modulator.top == pytest.approx(1.8)
    # 1 % of a 16-clock period is 0.625 ns, and a negative A - B stays negative
    assert modulator.ab_width[16] == pytest.approx(0.625e-9)
    assert modulator.ab_width[18] == pytest.approx(-0.005 * 18 * 3.90625e-9)
    assert modulator.ab_width[15] == 0.0


def test_modulator_fails_without_a_period():
    figures = balance()
    del figures["ab_n17_pct"]
    with pytest.raises(KeyError):
        bench.modulator_from(figures, CHOP)
