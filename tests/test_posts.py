import pytest

from tests import runs

LEVELS = [-1.2, -0.6, -0.3, -0.05, 0.05, 0.3, 0.6, 1.2]


def convert(tmp_path, levels=LEVELS, codes=None, **options):
    codes = codes if codes is not None else [runs.ideal_code(level) for level in levels]
    runs.write_wrdata(tmp_path / "convert.txt", runs.conversion_run(levels, codes, **options))
    return runs.run_post("tally.post.convert", tmp_path)


def wake(tmp_path, codes, level=0.51, **options):
    runs.write_wrdata(tmp_path / "wake.txt", runs.conversion_run([level] * len(codes), codes, **options))
    return runs.run_post("tally.post.wake", tmp_path)


# CONVERT

def test_convert_reads_codes_of_a_known_line(tmp_path):
    status, figures, output = convert(tmp_path)
    assert status == 0, output
    assert figures["fit_error_lsb"] < 1
    assert figures["gain_error_pct"] == pytest.approx(100 * (1.05 * 520 / 512 - 1), abs=0.3)
    assert figures["cp_over_cs"] == pytest.approx(0.05, abs=1e-6)


def test_convert_reads_an_uneven_bit_pattern(tmp_path):
    # 0b1000000110 = 518 and 0b0111111001 = 505 read 96 and 965 with the bits reversed
    codes = [runs.ideal_code(level) for level in LEVELS]
    codes[3], codes[4] = 505, 518
    status, _, output = convert(tmp_path, codes=codes)
    assert status == 0, output
    assert "code 505" in output and "code 518" in output
    assert "code 965" not in output and "code 96\n" not in output


@pytest.mark.parametrize("first", [-0.9, 0.9])
def test_convert_step_from_either_side(tmp_path, first):
    levels = [first] + LEVELS[1:]
    status, figures, output = convert(tmp_path, levels=levels, cp_over_cs=0.08)
    assert status == 0, output
    assert figures["cp_over_cs"] == pytest.approx(0.08, abs=1e-6)


def test_convert_fails_on_an_input_moving_during_sampling(tmp_path):
    status, _, output = convert(tmp_path, moving=2)
    assert status != 0
    assert "moved during the sampling phase" in output


@pytest.mark.parametrize("name", ["v(dout_0)", "v(valid)", "v(xdut.top_n)", "v(inn_src)"])
def test_convert_fails_on_a_missing_vector(tmp_path, name):
    status, figures, _ = convert(tmp_path, drop=[name])
    assert status != 0
    assert "fit_error_lsb" not in figures or name == "v(xdut.top_n)"


def test_convert_fails_short_of_eight_codes(tmp_path):
    status, _, _ = convert(tmp_path, levels=LEVELS[:7])
    assert status != 0


def test_convert_fails_without_its_file(tmp_path):
    status, _, output = runs.run_post("tally.post.convert", tmp_path)
    assert status != 0 and "cannot read" in output


# WAKE

def test_wake_passes_codes_on_the_prediction(tmp_path):
    code = runs.ideal_code(0.51)
    status, figures, output = wake(tmp_path, [code] * 4)
    assert status == 0, output
    assert figures["error_lsb"] < 0.5
    assert figures["settled_error_lsb"] < 0.5
    assert figures["cp_over_cs"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("offset", [-3, 3])
def test_wake_catches_a_first_code_off_either_way(tmp_path, offset):
    code = runs.ideal_code(0.51)
    status, figures, output = wake(tmp_path, [code + offset, code, code, code])
    assert status == 0, output
    assert figures["error_lsb"] > 2.5
    assert figures["settled_error_lsb"] < 0.5


def test_wake_catches_an_error_lasting_every_conversion(tmp_path):
    code = runs.ideal_code(0.51)
    status, figures, output = wake(tmp_path, [code - 4] * 4)
    assert status == 0, output
    assert figures["error_lsb"] > 3
    assert figures["settled_error_lsb"] > 3


def test_wake_fails_short_of_four_codes(tmp_path):
    code = runs.ideal_code(0.51)
    status, _, _ = wake(tmp_path, [code] * 3)
    assert status != 0


def test_wake_fails_without_top_plates(tmp_path):
    code = runs.ideal_code(0.51)
    status, figures, _ = wake(tmp_path, [code] * 4, drop=["v(xdut.top_p)"])
    assert status != 0 and "error_lsb" not in figures


# SIGNATURE

@pytest.mark.parametrize("null, raise_n, reported", [(29, True, 29), (35, False, -35), (200, True, 200), (135, False, -135)])
def test_signature_reads_null_code_and_side(tmp_path, null, raise_n, reported):
    runs.signature_run(tmp_path, null, raise_n)
    status, figures, output = runs.run_post("tally.post.signature", tmp_path)
    assert status == 0, output
    assert figures["null_code"] == reported
    assert figures["order_errors"] == 0
    assert figures["flips"] == 4
    assert figures["prediction_error_steps"] < 1e-3
    assert 100 < figures["cof_step_uv"] < 200


@pytest.mark.parametrize("firings", [8, 10])
def test_signature_fails_on_a_wrong_count_of_search_decisions(tmp_path, firings):
    runs.signature_run(tmp_path, 29, True, search_firings=firings)
    status, _, output = runs.run_post("tally.post.signature", tmp_path)
    assert status != 0
    assert "decisions before the first result" in output


@pytest.mark.parametrize("name", ["v(dout_8)", "v(xdut.c_cmp_clk)", "v(xdut.top_p)"])
def test_signature_fails_on_a_missing_vector(tmp_path, name):
    runs.signature_run(tmp_path, 29, True, drop=[name])
    status, figures, _ = runs.run_post("tally.post.signature", tmp_path)
    assert status != 0
    assert "flips" not in figures


def test_signature_fails_without_capacitances(tmp_path):
    runs.signature_run(tmp_path, 29, True)
    (tmp_path / "signature_caps.txt").unlink()
    status, _, _ = runs.run_post("tally.post.signature", tmp_path)
    assert status != 0


# BOOTSTRAP STRESS

def stress_project(tmp_path, waves="stress_waves.txt"):
    netlist = tmp_path / "build" / "xschem" / "bootstrap_switch.spice"
    netlist.parent.mkdir(parents=True)
    with open(f"{runs.ROOT}/tests/cases/stress_netlist.spice") as handle:
        netlist.write_text(handle.read().replace(" pair ", " bootstrap_switch "))
    with open(f"{runs.ROOT}/tests/cases/{waves}") as handle:
        (tmp_path / "bootstrap.txt").write_text(handle.read())
    return runs.run_post("tally.post.bootstrap", tmp_path, cwd=tmp_path)


def test_bootstrap_script_reports_the_largest_terminal_voltage(tmp_path):
    status, figures, output = stress_project(tmp_path)
    assert status == 0, output
    assert figures["max_terminal_v"] == pytest.approx(1.9)
    assert "largest: C1 v" in output


def test_bootstrap_script_fails_on_garbled_waves_or_no_netlist(tmp_path):
    status, figures, _ = stress_project(tmp_path, waves="wrdata_text.txt")
    assert status != 0 and "max_terminal_v" not in figures
    status, figures, _ = runs.run_post("tally.post.bootstrap", tmp_path / "build", cwd=tmp_path / "build")
    assert status != 0 and "max_terminal_v" not in figures
