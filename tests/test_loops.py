import importlib.util
import math

import numpy as np
import pytest

from talmox import measure, spice

SPEC = importlib.util.spec_from_file_location("loops_post", spice.ROOT / "benches" / "loops_post.py")
loops_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loops_post)

FREQUENCIES = np.geomspace(10, 1e9, 321)


def two_pole_loop(second_pole):
    s = 1j * FREQUENCIES
    return 1e4 / ((1 + s / 100.0) * (1 + s / second_pole))


def write_probe_runs(folder, voltage_name, current_name, loop):
    # Equal voltage and current ratios of 2T + 1 make Middlebrook's formula give back T.
    ratio = 2 * loop + 1
    v_feedback = np.ones_like(ratio)
    v_output = -ratio
    i_return = -ratio / (1 + ratio)
    with open(folder / voltage_name, "w") as handle:
        for f, a, b in zip(FREQUENCIES, v_output, v_feedback):
            handle.write(f"{f:.12e} {a.real:.12e} {a.imag:.12e} {f:.12e} {b.real:.12e} {b.imag:.12e}\n")
    with open(folder / current_name, "w") as handle:
        for f, a in zip(FREQUENCIES, i_return):
            handle.write(f"{f:.12e} {a.real:.12e} {a.imag:.12e}\n")


def write_bench(folder, poles, log="Note: Dynamic gmin stepping completed\n"):
    (folder / "run.log").write_text(log)
    for code, pole in poles.items():
        write_probe_runs(folder, f"loop1_voltage_code{code:02d}.dat", f"loop1_current_code{code:02d}.dat",
                         two_pole_loop(pole))
    for number in (2, 3):
        write_probe_runs(folder, f"loop{number}_voltage.dat", f"loop{number}_current.dat", two_pole_loop(1e8))


def printed(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def expected_margin(second_pole):
    return measure.phase_margin(FREQUENCIES, two_pole_loop(second_pole))[0]


def test_probe_runs_give_back_the_loop(tmp_path):
    write_probe_runs(tmp_path, "v.dat", "i.dat", two_pole_loop(1e6))
    frequencies, gain = loops_post.probe_runs(tmp_path, "v.dat", "i.dat")
    assert np.max(np.abs(gain / two_pole_loop(1e6) - 1)) < 1e-6
    # two poles at 100 Hz and 1 MHz with a DC gain of 1e4 cross near 0.79 MHz at 52 deg
    margin, crossing = measure.phase_margin(frequencies, gain)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 1e6)),
                                   abs=0.2)
    assert 50 < margin < 55


@pytest.mark.parametrize("poles", [{0: 3e5, 7: 1e6, 15: 1e7}, {0: 1e7, 7: 1e6, 15: 3e5}])
def test_stage1_worst_code_in_both_orders(tmp_path, poles):
    write_bench(tmp_path, poles)
    figures = printed(loops_post.report(loops_post.margins(tmp_path)))
    worst = min(poles, key=poles.get)
    assert figures["pm_stage1_deg"] == pytest.approx(expected_margin(poles[worst]), abs=0.01)
    assert figures["pm_stage1_worst_code"] == worst
    for code, pole in poles.items():
        assert figures[f"pm_stage1_code{code}_deg"] == pytest.approx(expected_margin(pole), abs=0.01)
    assert figures["pm_stage1_deg"] < 35
    assert figures["pm_stage2_deg"] > 80 and figures["pm_inverter_deg"] > 80


def test_missing_code_fails(tmp_path):
    write_bench(tmp_path, {0: 1e6, 7: 1e6, 15: 1e6})
    (tmp_path / "loop1_current_code15.dat").unlink()
    with pytest.raises(spice.SimulationError):
        loops_post.margins(tmp_path)


def test_garbled_code_fails(tmp_path):
    write_bench(tmp_path, {0: 1e6, 7: 1e6, 15: 1e6})
    (tmp_path / "loop1_voltage_code00.dat").write_text("1.0e1 nan-ish 0 1 0 0\n")
    with pytest.raises(spice.SimulationError):
        loops_post.margins(tmp_path)


def test_transient_operating_point_fails(tmp_path):
    write_bench(tmp_path, {0: 1e6, 7: 1e6, 15: 1e6},
                log="Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(spice.SimulationError):
        loops_post.margins(tmp_path)


def test_missing_log_fails(tmp_path):
    write_bench(tmp_path, {0: 1e6, 7: 1e6, 15: 1e6})
    (tmp_path / "run.log").unlink()
    with pytest.raises(spice.SimulationError):
        loops_post.margins(tmp_path)


def test_local_log_name_is_read(tmp_path):
    write_bench(tmp_path, {0: 1e6, 7: 1e6, 15: 1e6})
    (tmp_path / "run.log").rename(tmp_path / "loops.log")
    assert loops_post.margins(tmp_path)["stage1_code7"][0] == pytest.approx(expected_margin(1e6), abs=0.01)
