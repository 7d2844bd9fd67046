import numpy as np
import pytest

from bunlo.wavefile import LogError, WaveError, read, read_initial_solution, read_op, read_points
from cases.synthetic import point_line, run_deck, write_log, write_wave


@pytest.fixture(scope="module")
def supply_run(tmp_path_factory):
    return run_deck("supply_rc.sp", tmp_path_factory.mktemp("supply"))


@pytest.fixture(scope="module")
def reg_abort_run(tmp_path_factory):
    return run_deck("reg_rc.sp", tmp_path_factory.mktemp("reg_abort"),
                    {"let abort_point = -1": "let abort_point = 7"})


# NGSPICE FILES

def test_transient_columns(supply_run):
    wave = read(supply_run / "iq_0.dat")
    assert wave.scale_name == "time"
    assert wave.scale[-1] == pytest.approx(2e-4)
    assert wave["v(vout)"][-1] == pytest.approx(1.071, abs=1e-6)
    # the supply delivers 129 uA, which ngspice reads as current into its positive node
    assert wave["i(vin)"][-1] == pytest.approx(-129e-6, rel=1e-5)


def test_complex_columns(tmp_path):
    folder = run_deck("psrr_rc.sp", tmp_path)
    wave = read(folder / "psrr_0.dat")
    assert wave.scale_name == "frequency"
    expected = 1 / (1 + 2j * np.pi * wave.scale * 1e3 * 5e-6)
    assert np.allclose(wave["v(vout)"], expected, rtol=1e-6)
    assert np.allclose(wave["v(vin)"], 1.0)


def test_missing_vector(supply_run):
    with pytest.raises(WaveError, match="no vector v.out2."):
        read(supply_run / "iq_0.dat")["v(out2)"]


# GARBLED FILES

GOOD = " time            v(vout)        \n 0.00000000e+00  9.00000000e-01 \n 1.00000000e-06  9.00000000e-01 \n"

GARBLED = {
    "empty": ("", "empty"),
    "header only": (" time            v(vout)        \n", "0 data rows"),
    "no names": (GOOD.split("\n", 1)[1], "set wr_vecnames"),
    "scale repeated": (" time v(vout) time i(vin)\n" + " 0.00000000e+00" * 4 + "\n" + " 1.00000000e+00" * 4 + "\n",
                       "set wr_singlescale"),
    "short row": (GOOD + " 2.00000000e-06\n", "has 1 columns"),
    "cut in a number": (GOOD + " 2.00000000e-06  9.0000", "cut short"),
    "cut exponent": (GOOD + " 2.00000000e-06  9.00000000e-0\n", "not a number"),
    "bad token": (GOOD + " 2.00000000e-06  9.0000x000e-01\n", "not a number"),
    "nan": (GOOD + " 2.00000000e-06  nan\n", "not a number"),
    "vector twice": (" time a b a\n" + " 0.00000000e+00" * 4 + "\n" + " 1.00000000e+00" * 4 + "\n", "written twice"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_fails(tmp_path, case):
    text, message = GARBLED[case]
    (tmp_path / "typ_0.dat").write_text(text)
    with pytest.raises(WaveError, match=message):
        read(tmp_path / "typ_0.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        read(tmp_path / "typ_0.dat")


def test_writer_matches_reader(tmp_path):
    write_wave(tmp_path / "w.dat", "frequency", [1.0, 10.0], {"v(x)": np.array([1 + 2j, -3 - 4j])})
    assert np.allclose(read(tmp_path / "w.dat")["v(x)"], [1 + 2j, -3 - 4j])


# LOG

def test_points_from_ngspice(reg_abort_run):
    points = read_points(reg_abort_run / "run.log", "reg", 20)
    assert [point.index for point in points] == list(range(20))
    assert points[13].keys == {"vin": 1.25, "iload": 1e-4, "tstop": 3e-5, "tsettle": 2e-5}
    assert [point.index for point in points if point.failures] == [7]
    assert "timestep too small" in points[7].failures[0].lower()


BAD_LOGS = {
    "empty value": ([point_line("typ", 0) + " vin="], "not name=number"),
    "word value": ([point_line("typ", 0) + " vin=high"], "not name=number"),
    "twice": ([point_line("typ", 0), point_line("typ", 0)], "logged twice"),
    "index past the end": ([point_line("typ", 1)], "outside 0 to 0"),
    "other bench": ([point_line("reg", 0)], "bench reg in the typ log"),
    "no point": (["Note: nothing ran"], "0 POINT lines for typ, 1 needed"),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_bad_log_fails(tmp_path, case):
    lines, message = BAD_LOGS[case]
    write_log(tmp_path, lines)
    with pytest.raises(LogError, match=message):
        read_points(tmp_path / "run.log", "typ", 1)


def test_fewer_points_fail(tmp_path):
    write_log(tmp_path, [point_line("step", k) for k in (0, 2)])
    with pytest.raises(LogError, match="missing 1"):
        read_points(tmp_path / "run.log", "step", 3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="missing"):
        read_points(tmp_path / "run.log", "typ", 1)


# OPERATING-POINT LISTINGS

def test_op_listing_from_ngspice(tmp_path):
    folder = run_deck("reg_rc.sp", tmp_path)
    listing = read_op(folder / "reg_7.op")
    # point 7 is VIN 1.1 V and 50 uA: 0.8 VIN - 1.6 kOhm ILOAD
    assert listing["vin"] == pytest.approx(1.1)
    assert listing["vout"] == pytest.approx(0.8, abs=1e-9)
    assert listing["vin#branch"] == pytest.approx(-1.5e-4)


GOOD_LISTING = "vin = 1.200000e+00\nvout = 9.000000e-01\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD_LISTING[:-1], "cut short"),
    (GOOD_LISTING + "xdut.g = nan\n", "is not 'name = number'"),
    (GOOD_LISTING + "xdut.g = 8.0000e-0\n", "is not 'name = number'"),
    (GOOD_LISTING + "xdut.g 8.000000e-01\n", "is not 'name = number'"),
    (GOOD_LISTING + "vout = 9.100000e-01\n", "vout listed twice"),
])
def test_garbled_op_listing_fails(tmp_path, text, message):
    (tmp_path / "typ_0.op").write_text(text)
    with pytest.raises(WaveError, match=message):
        read_op(tmp_path / "typ_0.op")


def test_missing_op_listing_fails(tmp_path):
    with pytest.raises(WaveError, match="typ_0.op: missing"):
        read_op(tmp_path / "typ_0.op")


# INITIAL TRANSIENT SOLUTION

def test_initial_solution_from_ngspice(supply_run):
    values = read_initial_solution(supply_run / "run.log")
    assert values["vin"] == pytest.approx(1.2)
    assert values["vout"] == pytest.approx(1.071, abs=1e-6)
    assert values["vin#branch"] == pytest.approx(-129e-6)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace("Initial Transient Solution", "Transient"), "no initial transient solution"),
    (lambda text: text.replace("Voltage", "Current"), "without its Node and Voltage heading"),
    (lambda text: text.replace("1.071", "1.07l"), "is not a node and its voltage"),
    (lambda text: text.replace("1.071", "nan"), "is not a node and its voltage"),
])
def test_garbled_initial_solution_fails(supply_run, tmp_path, cut, message):
    (tmp_path / "run.log").write_text(cut((supply_run / "run.log").read_text()))
    with pytest.raises(LogError, match=message):
        read_initial_solution(tmp_path / "run.log")
