import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import analog_fits  # noqa: E402
import pll_model  # noqa: E402

# figures that no row of the sign-off run carries: the ring fit and the filter come from the loop
# bench's fit, the trim step and the corrector's settling from duty bench runs, the bias settling
# from bias bench runs, each named in the table. The run's kvco_lock row took both points of Kvco from
# one ring run across a step of vctrl, so the table's Kvco comes from runs of its own and is held to
# the ring fit's slope instead.
WITHOUT_ROW = {"funit_hz", "kt1", "kt2", "r_ohm", "c1_pf", "c2_pf", "trim_step_deg",
               "corrector_settle_ns", "bias_settle_us"}


def one_fit(tt, ss_hot, ff_cold, row="r"):
    return {"values": {"tt": tt, "ss_hot": ss_hot, "ff_cold": ff_cold}, "run": "a run", "row": row}


def values_of(tt, ss_hot, ff_cold, row="r"):
    return {(row, "tt"): tt, (row, "ss_hot"): ss_hot, (row, "ff_cold"): ff_cold}


# the committed table against the committed run

def test_every_fit_with_a_row_is_within_ten_percent():
    assert analog_fits.misses(analog_fits.load_fits(), analog_fits.load_values()) == []


def test_fits_without_a_row_name_their_run():
    fits = analog_fits.load_fits()
    assert {name for name, fit in fits.items() if fit["row"] is None} == WITHOUT_ROW
    for name in WITHOUT_ROW:
        assert len(fits[name]["run"]) > 20, f"{name} names no run"


def test_ring_fit_slope_matches_kvco():
    # the ring fit has no row, so its slope at the lock point is held to the table's Kvco
    kvco = analog_fits.load_fits()["kvco_mhz_v"]["values"]
    for corner in analog_fits.CORNERS:
        band = pll_model.nearest_band(corner)
        vctrl = pll_model.lock_vctrl(corner, band)
        slope = (pll_model.ring_frequency(corner, band, vctrl + 1e-3) -
                 pll_model.ring_frequency(corner, band, vctrl - 1e-3)) / 2e-3
        assert slope / 1e6 == pytest.approx(kvco[corner], rel=0.10)


def test_model_takes_the_table():
    corner = pll_model.CORNERS["ss_hot"]
    assert corner.icp == pytest.approx(98.2e-6)
    assert corner.kvco == pytest.approx(74.9e6)
    assert corner.settle_s == pytest.approx(10688e-9)
    assert corner.trim_step_deg == pytest.approx(0.183)
    assert corner.corrector_s == pytest.approx(104.5e-9)
    assert corner.bias_s == pytest.approx(107.4e-6)
    for name, step in (("tt", 2.54), ("ss_hot", 2.31), ("ff_cold", 2.54)):
        first = pll_model.ring_frequency(name, 1, pll_model.VMID) / pll_model.ring_frequency(name, 0, pll_model.VMID)
        assert 100 * (first - 1) == pytest.approx(step, rel=1e-9)
        # the lock band keeps the loop bench's frequency
        assert pll_model.ring_frequency(name, pll_model.nearest_band(name), pll_model.lock_vctrl(
            name, pll_model.nearest_band(name))) == pytest.approx(pll_model.F_TARGET, rel=1e-9)


# holding a fit

def test_within_ten_percent_either_side():
    values = values_of(1.0, 1.0, 1.0)
    assert analog_fits.misses({"a": one_fit(1.09, 0.91, 1.0)}, values) == []
    assert len(analog_fits.misses({"a": one_fit(1.11, 0.89, 1.0)}, values)) == 2
    assert len(analog_fits.misses({"a": one_fit(1.0, 1.0, 1.0)}, values_of(1.11, 0.89, 1.0))) == 1


def test_factor_of_two_and_sign_missed():
    values = values_of(77.2, 77.2, 77.2)
    assert analog_fits.misses({"a": one_fit(142.3, 77.2, 77.2)}, values) == ["a at tt: 142.3 against 77.2"]
    assert len(analog_fits.misses({"a": one_fit(-77.2, 77.2, 38.6)}, values)) == 2


def test_missing_row_is_a_miss():
    values = values_of(1.0, 1.0, 1.0)
    del values["r", "ff_cold"]
    assert analog_fits.misses({"a": one_fit(1.0, 1.0, 1.0)}, values) == ["a at ff_cold: no row r"]


def test_fit_without_row_is_not_held():
    assert analog_fits.misses({"a": one_fit(5.0, 5.0, 5.0, row=None)}, {}) == []


# reading the files

def test_values_known_lines(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nicp,ss_hot,77.1889,uA,schematic\n"
                    "bandwidth,ff_cold,2.47383,MHz,schematic\nduty,tt sample 3,0.340462,%,schematic\n")
    values = analog_fits.load_values(path)
    assert values["icp", "ss_hot"] == 77.1889
    assert values["bandwidth", "ff_cold"] == 2.47383
    assert values["duty", "tt sample 3"] == 0.340462


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nicp,tt,56.7,uA\n",
    "row,where,value,unit,netlist\nicp,tt,56.7,uA\n",
    "row,where,value,unit,netlist\nicp,tt,fast,uA,configured\n",
    "row,where,value,unit,netlist\nicp,tt,56.7,uA,nokit\n",
    "row,where,value,unit,netlist\nicp,tt,56.7,uA,configured\nicp,tt,56.8,uA,configured\n",
    "row,where,value,unit,netlist\n,tt,56.7,uA,configured\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(analog_fits.FitError):
        analog_fits.load_values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        analog_fits.load_values(tmp_path / "values.csv")
    with pytest.raises(FileNotFoundError):
        analog_fits.load_fits(tmp_path / "fits.toml")


def table_text(drop=None, run="ci", extra=""):
    lines = ['[runs]\nci = "a run"\n']
    for name in analog_fits.FIGURES:
        if name != drop:
            lines.append(f'[{name}]\ntt = 1.0\nss_hot = 1.0\nff_cold = 1.0\nrun = "{run}"\n{extra}')
    return "\n".join(lines)


def test_table_reads(tmp_path):
    path = tmp_path / "fits.toml"
    path.write_text(table_text())
    assert analog_fits.load_fits(path)["icp_ua"]["values"]["ss_hot"] == 1.0


@pytest.mark.parametrize("text", [
    table_text(drop="icp_ua"),
    table_text(run="nowhere"),
    table_text(extra='row = ""\n'),
    table_text(extra='typ = 2.0\n'),
    table_text().replace("ss_hot = 1.0", 'ss_hot = "1.0"', 1),
    table_text().replace('[runs]\nci = "a run"\n', ""),
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "fits.toml"
    path.write_text(text)
    with pytest.raises(analog_fits.FitError):
        analog_fits.load_fits(path)
